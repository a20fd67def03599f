# Reception over 100 mismatch samples

The specification's mismatch row runs the reception bench over 20 fixed-seed samples at tt. Because the first TIA oscillated in seeds that those 20 happened to miss, the reworked pixel was also run once over 100 samples at tt, outside CI:

    signoff sim signoff/honpixelreceiver.toml rx --corner tt --samples 100 --at isig=4e-8 --at iamb=0 -j 7 --out build/mismatch100

The run is on the schematic netlists (restored res_xhigh_po coefficient, estimated wire loads) of 2026-12-23, at 40 nA peak and zero ambient, and took 30 CPU minutes. The figures below were labelled by reading each sample's record.

| Figure | Value |
| --- | --- |
| samples with a bit error | none of 100 |
| half-bit width distortion, median | 11.0% |
| half-bit width distortion, 90th percentile | 20.0% |
| samples above 20% | 9 |
| samples above 30% | 5 (seeds 12, 97, 70, 56 and 81) |
| worst half-bit width distortion | 42.0% (seed 81) |
| power, range | 57.0 to 70.7 uW |

No sample failed, so there is no failing seed to list. The wide pulses are most likely the post amplifier's offset, which read 7.5 mV at 3 sigma at the TIA output in the schematic sign-off of that day against a half signal of 10 mV at 40 nA. On the extracted core it reads 7.6 mV (the stretch row offset, in signoff/pending). That was not checked sample by sample, since the trip bench draws its own mismatch. In that schematic sign-off, the loop's margin over the same 100 seeds stayed at 53.3 deg or more at tt and 56.1 deg or more at ss_hot (row pm_tia_mismatch). On the extracted core (`make test` of 2026-12-23) it reads 51.8 deg at tt and 56.7 deg at ss_hot, both at sample 69. The reception over 100 samples was not rerun on the extracted core. The noiseless transient cannot show what this offset costs in bit errors once noise is added. That is the model's work, which is not built yet.

## With the offset loop, the decision filter, the quiet rail and stage 1 doubled

The same command was run again on 2026-12-24 with `-j 4`, on the TIA core extracted from its layout (capacitance only) and the other blocks' schematic netlists, and took 48 CPU minutes. The figures below were read from each sample's post and run log with a short script outside CI (power as the mean supply current from 8.4 to 34 us times 1.8 V).

| Figure | Value |
| --- | --- |
| samples with a bit error | none of 100 |
| half-bit width distortion, median | 6.1% |
| half-bit width distortion, 90th percentile | 8.9% |
| worst half-bit width distortion | 12.0% (sample 94) |
| power, range | 67.5 to 86.6 uW (sample 66), median 77.6 uW |
| samples above the 80 uW budget | 32 |

The offset loop takes out the post amplifier's offset in every sample, so the wide pulses of the earlier run are gone. Power now spreads over 19 uW; the spread was not split by block. The nominal pixel draws 78.4 uW, and 32 of the 100 samples exceed the 80 uW that the power budget leaves beside a signal detect. The specification's 100 uW holds in every sample. The budget over mismatch is listed in signoff/pending.
