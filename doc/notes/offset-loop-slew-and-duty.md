# Offset-loop slew, duty balance and OTA offset

The offset loop's OTA is a multi-tanh doublet. Two NMOS pairs, each with a 1:8 finger ratio (W=0.42 L=2 against eight such fingers), are offset by about +/-nUT ln 8 = +/-75 mV and share one PMOS mirror. Each pair has its own tail on vbo (W=2.52 L=20). Near balance each pair sits away from its own centre, so the small-signal transconductance is 4N/(1+N)^2 = 0.40 of a plain pair's, while both tails are available to slew the integrator. The mirror is pfet_01v8 W=0.42 L=20, closed through an nfet_01v8_lvt follower so that the mirror side keeps its headroom at the slow corners (see offset-ota-headroom.md). The integrator is 47 pF of cap_mim_m3_1.

## Why

With a plain pair the start-up time at a given loop corner goes as T = V_os A / (2 pi f_hp V_eff). C, the feedback-pair degeneration and the tail current all cancel out of it, so only V_eff (tail current over transconductance) and f_hp are left to the loop. A plain pair cannot reach several hundred mV of V_eff at tens of nA without a gate area that would load the last stage, so the doublet is used.

At tone-on both pairs switch fully, so the duty balance is D = 1/(2 + e) with e the mirror's ratio error. The tail currents cancel out of e, because at full switching both tails pass either through the mirror or straight to ctrl. The mirror therefore has a long channel.

## Slew and loop corner

We raised the tail current rather than cutting the integrator. With the follower the mirror pole scales with the OTA current, so a wider tail lifts the loop crossover and the OTA's parasitic poles together and the passband hump near 200 kHz does not grow. Cutting the integrator to 37.5 pF instead (with a pfet_01v8_lvt mirror) moved only the crossover and put f_high at ss_hot at 8.26 MHz.

OTA alone, ctrl at vcm, nominal devices, and the integrator at each corner's capacitor value (scratch decks):

| Corner | Tail current, nA | Gm at balance, nS | V_eff = 2 I_tail / Gm, mV | Integrator, pF | Slew, V/ms |
|---|---|---|---|---|---|
| tt | 23.1 | 227 | 204 | 46.9 | 0.99 |
| ss_cold | 19.4 | 189 | 205 | 52.4 | 0.74 |
| ss_hot | 23.6 | 168 | 281 | 52.4 | 0.90 |
| ff_cold | 22.4 | 339 | 132 | 41.7 | 1.07 |
| ff_hot | 25.9 | 250 | 207 | 41.7 | 1.24 |

The previous tails (W=1.68) carried 14.4 nA at tt, 11.9 nA at ss_cold and 14.3 nA at ss_hot, not the 7 nA once written here, and the slew at ss_cold was 0.47 V/ms.

`signoff sim` on the schematic, nominal devices:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Offset-loop phase margin, deg | 85.5 | 86.0 | 84.8 | 86.7 | 85.7 |
| Loop crossover, kHz | 105.7 | 83.0 | 102.1 | 89.1 | 112.1 |
| f_low, kHz | 110.3 | 86.1 | 106.4 | 91.9 | 117.0 |
| f_high, MHz | 11.15 | 9.97 | 8.874 | 12.42 | 12.42 |
| settle_us | 28.2 | 41.4 | 32.8 | 24.8 | 20.7 |
| Offset, mV | -7.1 | -4.1 | -1.7 | -8.5 | -9.7 |

## OTA offset and duty over mismatch

30 OTA instances in one deck, each with its own mismatch draw, ctrl at vcm, sharing one bias:

| Corner | Offset mean, mV | Offset sigma, mV | Offset range, mV | Balance duty at 272 mV, sigma |
|---|---|---|---|---|
| tt | -6.0 | 4.8 | -14.7 to +4.9 | 0.46% |
| ss_cold | -5.2 | 5.2 | -14.7 to +6.2 | 0.51% |
| ss_hot | -0.9 | 5.1 | -8.8 to +10.1 | 0.48% |

The plan's budgets are 8 mV sigma of offset and 4% sigma of e, which is about 1% sigma of duty.

## Systematic duty shift

The limit testbench reads 48.42% at tt, 47.79% at ff_cold and 48.16% at ff_hot with nominal devices. The mirror node sits up to 0.59 V above ctrl there, and the unequal drain voltages of the two sides give the OTA an offset of -7 to -10 mV, which the limited waveform's finite edges turn into a duty shift. Longer input devices would reduce it (L=4 gave -4.0 mV at tt against -7.1 mV), but they load the last stage, where f_high at ss_hot has no margin. This is open.

## What we met earlier

- A 1:24 doublet settled in 55 us nominal at ss_cold, but its OTA offset was 40 mV sigma. Any current error in the doublet (tail, mirror) is referred to its input through V_eff, which that ratio made large.
- pfet_01v8_lvt mirrors match worse than pfet_01v8 at the same size (see offset-ota-headroom.md).
- The 1:8 doublet at 12.5 nA a tail with a plain pfet_01v8 diode put f_low at 174 kHz at ss_hot and f_high at 8.22 MHz. With the plain diode the mirror pole, not the tail current, limited the loop corner.

Scratch figures come from decks made from `signoff sim` run folders (same models and compatibility mode), with the OTA variants swapped into the cell file.
