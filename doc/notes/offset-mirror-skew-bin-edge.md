# OTA mirror skew across a model bin edge

While the OTA still had a two-device mirror of W=1 stacks, we tried to cancel its systematic offset by skewing the output device's width by 1%. W=1.01 against 1 moved the offset by -0.5 mV at tt, as the ratio predicts. W=0.99 should have moved it by about +0.5 mV everywhere, but it read +0.6 mV at tt and +2.7 mV at ss_hot.

## Cause

pfet_01v8 is a binned model. For L from 8 to 20.2 um the kit splits the width bins at exactly 1 um (one bin from 0.55 to 1 um, the next from 1 to 3 um), so W=0.99 and W=1 are simulated with different parameter sets. The step between the bins differs with the corner, which is why the skew looked right at tt and was four times too large at ss_hot.

## Fix

No skew trim is used. Both mirror sides have the same width, and the final mirror (three W=2 L=20 in series a side) sits well inside the 1 to 3 um bin. Matched devices should keep the same W and L and stay clear of a bin edge, and a width trim of a few percent is not a usable offset adjustment in this kit.

The figures are OTA-alone scratch decks (30 instances and a nominal instance, ctrl held at vcm) that take their model header from `signoff sim` run folders of the schematic. The bin limits are read from the kit's pfet_01v8 model cards.
