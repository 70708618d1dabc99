# Offset-loop slew, duty balance and OTA offset

The offset loop's OTA is now a multi-tanh doublet. Two NMOS pairs, each with a 1:8 finger ratio (W=0.42 L=2 against eight such fingers), are offset by about +/-nUT ln 8 = +/-75 mV and share one PMOS mirror. Each pair has its own tail on vbo (W=1.68 L=20, about 7 nA at tt). Near balance each pair sits away from its own centre, so the small-signal transconductance is 4N/(1+N)^2 = 0.40 of a plain pair's, while the whole 2 x 7 nA is available to slew the integrator. The mirror is pfet_01v8 W=0.42 L=16.

## Why

With a plain pair the start-up time at a given loop corner goes as T = V_os A / (2 pi f_hp V_eff). C, the feedback-pair degeneration and the tail current all cancel out of it, so only V_eff (tail current over transconductance) and f_hp are left to the loop. f_hp is bounded by the lower edge and by the peaking at ss_hot, so V_eff had to grow. A plain pair cannot reach several hundred mV of V_eff at tens of nA without a gate area that would load the last stage.

At tone-on both pairs switch fully, so the duty balance is D = 1/(2 + e) with e the mirror's ratio error, as before. The mirror therefore got a long channel.

## What we met

- A 1:24 doublet (W=0.42 L=1 units, tails W=0.42 L=2) settled in 55 us nominal at ss_cold, but its OTA offset was 40 mV sigma. Any current error in the doublet (tail, mirror) is referred to its input through V_eff, which that ratio made large. The offset row's converged samples spread from -66 to +48 mV.
- pfet_01v8_lvt mirrors match worse than pfet_01v8 at the same size. Pairs of mirror devices at 15 nA, 24 samples each at tt, gave the ratio errors below.

| Mirror device | Ratio error sigma |
|---|---|
| pfet_01v8 W=0.42 L=2 (first cut) | 12.8% |
| pfet_01v8 W=0.42 L=8 | 7.1% |
| pfet_01v8 W=0.42 L=16 | 3.5% |
| pfet_01v8 W=1 L=16 | 3.9% |
| pfet_01v8_lvt W=0.42 L=4 | 16.0% |
| pfet_01v8_lvt W=0.42 L=16 | 4.9% |
| pfet_01v8_lvt W=2 L=8 | 4.9% |

- OTA input offset in unity-gain connection, 24 instances a seed at ss, 1.6 V, -40 C: 40.4 mV sigma for the 1:24 doublet, 8.7 and 6.8 mV sigma (two seeds) for the 1:8 doublet with W=1.68 L=8 tails, 6.7 mV for a 1:4 doublet. The 1:8 doublet also has about -8 mV of systematic offset, from the mirror's unequal drain voltages.
- The 1:8 doublet at 12.5 nA a tail put f_low at 174 kHz at ss_hot and f_high at 8.22 MHz. At 7 nA a tail (tails W=1.68 L=20) the figures below hold.

## Results

`signoff sim` on the schematic, nominal devices.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Offset-loop phase margin, deg | 81.9 | 82.6 | 77.9 | 85.9 | 81.9 |
| Loop crossover, kHz | 94.9 | 80.6 | 125.9 | 55.3 | 98.4 |
| f_low, kHz | 95.7 | 81.4 | 123.6 | 56.5 | 99.4 |
| f_high, MHz | 10.10 | 8.97 | 8.60 | 11.60 | 10.98 |
| Gain, dB | 69.3 | 70.7 | 77.1 | 58.0 | 67.1 |
| settle_us | 46.4 | 67.4 | 59.0 | 35.6 | 32.7 |

The upper edge at ss_hot rose from 8.19 MHz to 8.60 MHz, because the longer mirror at more current lifts the OTA's poles and the loop peaks less. With 12 mismatch samples at each slow corner, settle_us spans 8.0 to 221.9 us at ss_cold and 4.1 to 190.2 us at ss_hot. One sample of 24 (ss_cold, sample 11) misses 200 us.

Scratch figures come from decks made from the `signoff sim` run folders (same models and compatibility mode), with the OTA variants swapped into the cell file.

## Limit balance at tt

The limit bench's four preset runs no longer bring the integrator to rest at tt. The last run still drifts by -4.2 uV/us, so limit_balance reads 1.17% against 1% (duty 50.29%, duty at the extrapolated balance 51.46%, power 290.1 uW, swing 909 mV, `signoff sim` at tt on the schematic). The deck's Newton steps assume that the drift is linear in the preset over 2 mV. The doublet's transconductance changes with its input, so that assumption is weaker than with a plain pair. This is open.
