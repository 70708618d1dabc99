# No operating point in mismatch samples at ss_cold

In the offset row, ngspice falls back to a transient operating point in 37 of the 80 mismatch samples at ss_cold (25 at -40 C, 12 at 85 C). The offset bench rejects those runs, as it must, so the row has no value. The 43 samples that converge lie within -15.7 to +17.4 mV. The count was 45 before the finger devices got their junction areas, so it moves with small changes.

## Cause

Not settled yet. The facts so far:

- The nominal ss_cold point converges (+1.0 mV).
- A single stage with mismatch converges in every sample tried, with about 2 mV sigma of input offset, well inside the loop's range, estimated by hand at about 12 mV at ss_cold.
- With the integrator node forced to vcm by an ideal source, the op still fails in a failing sample, although the chain is then saturated rather than balanced.
- With the loop opened at the feedback pair, the chain converges in the same sample, and a DC sweep of the input puts its input offset at +1.4 mV.
- With the integrator node held by a swept source (0.80 V to 0.95 V in 1 mV steps), the point where that source carries no current is the closed-loop operating point: ctrl at 0.883 V and the output at -20 mV. So the solution exists and lies inside the row's limit, but Newton does not reach it from its own starting point. The sweep took 3 minutes for one sample.
- The count of failing samples follows vbnc. With the cascode diode at W=0.5 L=8 (as built) 37 of 80 fail, at W=1 L=6 23 fail, at W=2 L=4 4 fail, and single samples flip either way between nearby sizes. A lower vbnc leaves the cascodes more room but starves the sinks, and at W=1 L=6 the gain at ff_cold already fell below the row, so none of these was kept.
- Raising itl1, gminsteps or srcsteps, `rshunt`, a larger gmin, nodesets on the stage outputs and on the integrator node, and a DC sweep of the supply as continuation were tried on the same sample. None converged.

- A held-integrator search was tried in the offset and limit decks: the integrator held through a bench switch at a preset referred to vcm, twelve bisection steps on the sign of the hold current over +/-0.3 V, then two false-position steps, and a release 1 ns into the transient. Even at ss_cold with nominal devices the held operating point at vcm needed source stepping, and the next presets (+/-0.15 V, where the chain is saturated) fell back to a transient operating point. Bisection must visit saturated presets, so it cannot work while Newton fails on a saturated chain. The decks were not kept.

## Fix

Open. Every bench that starts from an operating point now rejects the fallback (`--operating-point` on its post, or the `oplog` post of the offset bench). The next attempts are a DC sweep of the held preset over a narrow window around the nominal balance, which converges by continuation but took 3 minutes a sample at 1 mV steps, and a mend of the saturated state itself, since a load cut off at full limiting leaves a node held only by leakage.

Counts come from `signoff run` and `signoff sim` of the offset bench on the schematic; the single-sample experiments are scratch decks made from the same run folder.

## Later result

With the follower OTA and the stage's higher CMFB loop gain, the offset row has a true operating point in all 80 samples, within -16.9 to +9.9 mV (-40 C: -16.9 to +6.6 mV, mean -4.0 mV; 85 C: -14.7 to +9.9 mV, mean -1.5 mV), from `signoff sim signoff/kadlim.toml offset` on the schematic. The stretch row at 1.5 V still falls back in 2 of its 80 samples. The limit testbench converges in all 32 mismatch samples since its hold stays open through the operating point (see limit-preset-search.md).

## With the drawn stage

With the extracted stage in the chain, `signoff run` finds no operating point in one sample, ss_cold at -40 C sample 32, and the row has no value. The same sample at 1.5 V falls back too. The other 79 samples lie within -13.7 to +8.2 mV. The fallback is the same with the OTA input devices at L=2 and at L=4, so it comes with the extracted stage, not the OTA. It is listed in signoff/pending.

The three recorded attempts on this row are the vbnc sizes and the solver options above (first cut), the held-integrator search (not kept), and the redesigned stage with the follower OTA, which converges in 80 of 80 samples on the schematic and in 79 of 80 with the extracted stage.

## With the split loop

With the split loop's five-transistor OTA (one pair, one tail) in place of the doublet, sample 32 at ss_cold and -40 C has a true operating point, and the offset row has a value in all 80 samples, within -4.15 to +5.50 mV (`signoff sim signoff/kadlim.toml offset` with the drawn stage extracted). A swap test on that sample tied the fallback to the doublet OTA rather than to the feedback section or the stage. The stretch row at 1.5 V still falls back in 3 of its 80 samples (-40 C, samples 16, 30 and 32), which was not pursued further.

## With the shared common-mode line as well

With senseref and vbp from the bias and the CMFB tails at half current, `signoff sim signoff/kadlim.toml offset -j 2` (extracted stage) finds a true operating point in all 80 samples of the offset row, within -13.8 to +17.2 mV (-40 C: -13.8 to +15.5 mV, 85 C: -12.8 to +17.2 mV, sigma 5.3 and 5.5 mV). The stretch row at 1.5 V converges in all 80 as well, within -12.5 to +18.8 mV. Sample 32 at -40 C now converges. We have not found why, so the fallback may come back with the next small change, and every bench still rejects it.
