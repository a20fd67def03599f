# honpixelreceiver datasheet

## Summary

honpixelreceiver receives a 2.5 Mb/s Manchester chip stream from the current of a 2 pF photodiode and gives the chips at `rxd`. Every figure below is from the sign-off runs listed under Sign-off runs, named in the Run column by configuration and bench, and its tag says what was simulated. Each line gives the worst corner, and the table by corner below it gives the rest. The model's sensitivities are for a pixel at 3 sigma of offset.

| Parameter | Value | Conditions | Tag | Run |
| --- | --- | --- | --- | --- |
| Supply | 1.62 to 1.98 V | the run's corners (tt, ss_cold, ss_hot, ff_hot) | extracted core | honpixelreceiver |
| Temperature | -40 to 125 C | the run's corners (tt, ss_cold, ss_hot, ff_hot) | extracted core | honpixelreceiver |
| Sensitivity at BER 1e-6 | 28.98 nA | ff_hot, the worst corner, pixel at 3 sigma of offset | model | honpixelreceiver, bench model (model.json) |
| Sensitivity at BER 1e-9 | 36.1 nA | ff_hot, the worst corner, pixel at 3 sigma of offset | model | honpixelreceiver, bench model (model.json) |
| Optical range | 14.0 dB | 1 uA peak over 40 nA, no bit error in 64 at every corner with 0 nA and 500 nA of ambient. 4 uA gives bit errors (row stretch_4u) | extracted core | honpixelreceiver, bench rx |
| Input noise (rms), 100 kHz to 5 MHz | 1.965 nA | ss_hot | extracted core | honpixelreceiver, bench noise |
| Noise at the decision (rms), referred to the input | 2.983 nA | ff_hot, the worst corner | model | honpixelreceiver, bench model (printed) |
| Power | 79.4 uW | tt, iamb 500 nA, isig 40 nA | extracted core | honpixelreceiver, bench rx |
| Start-up time after a 1 us supply ramp, from vdd at 90% | 6.312 us | ff_hot, iamb 0 nA, the worst of 4 runs that printed it. Not measured at ff_hot, iamb 500 nA; ss_cold, iamb 500 nA; ss_hot, iamb 500 nA; tt, iamb 500 nA, where the post said: startup: error: settle_us is not measured because vtia3 ends 29.8 mV from its final 0.812 V and vdc ends 429.9 mV from its final 0.505 V (the run ends at 30 us) | extracted core | honpixelreceiver, bench startup (printed, as the row has no value) |
| Offset at the TIA output, 3 sigma | 0.498 mV with the offset loop settled, 12.6 mV with the loop held at its power-up value | offset at tt, 3sigma of 20 samples; offset_held at tt, trim_held 1, 3sigma of 20 samples | extracted core | honpixelreceiver, bench trip |
| Drawn area of the TIA core | 27.67 x 33.30 um (921 um²) | bounding box of cell tia in build/gds/tia.gds | layout | tia |

By corner:

| Corner | Sensitivity at BER 1e-6 (model) | Sensitivity at BER 1e-9 (model) | Input noise (rms), 100 kHz to 5 MHz (extracted core) | Noise at the decision (rms, model) |
| --- | --- | --- | --- | --- |
| tt | 24.55 nA | 30.12 nA | 1.535 nA | 2.355 nA |
| ss_cold | 22.32 nA | 27 nA | 1.412 nA | 1.952 nA |
| ss_hot | 26.8 nA | 32.74 nA | 1.965 nA | 2.441 nA |
| ff_hot | 28.98 nA | 36.1 nA | 1.873 nA | 2.983 nA |

The runs are those of honpixelreceiver and tia (report of 2026-12-25 06:49 UTC, report of 2026-12-25 05:07 UTC).

## Design

honpixelreceiver is one pixel of a free-space optical receiver on SKY130. It takes the current of a 2 pF photodiode at `pd` and gives the received Manchester chips of 200 ns at `rxd`, high while light is received. It must receive 40 nA of peak signal without error from 1.62 to 1.98 V and from -40 to 125 C.

The photocurrent goes into a transimpedance amplifier of three NMOS common-source stages with a triode NMOS as its feedback resistor, which compresses large signals. A slow canceller sinks the ambient current at `pd`. A post amplifier compares the TIA output `vout` with its own average, and a comparator with hysteresis drives `rxd`. A test current injector and a self-test sequencer let a tester check the whole channel with no light.

| Port | Direction | Use |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 1 uA reference current, sunk by the pixel |
| pd | in | photodiode anode (the photocurrent flows into the pixel) |
| test_en, test_data | in | injector enable and chip data, CMOS levels |
| rxd | out | received chips, high for light |

## Sign-off runs

Every figure below comes from one of these runs, which `make test` starts. This file is generated from them by `make datasheet` (honpixelreceiver/datasheet.py, with the plots from honpixelreceiver/plots.py), so a change belongs in those scripts.

| Configuration | Name | Verdict | Report written |
| --- | --- | --- | --- |
| signoff/honpixelreceiver.toml | honpixelreceiver | OPEN | 2026-12-25 06:49 UTC |
| signoff/tia.toml | tia | PASS | 2026-12-25 05:07 UTC |

The corners of the specification are these.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 1.8 V | 27 C | typ, typ |
| ss_cold | ss | 1.62 V | -40 C | high, high |
| ss_hot | ss | 1.62 V | 125 C | high, high |
| ff_hot | ff | 1.98 V | 125 C | low, low |

Each figure is tagged with what was simulated to get it.

| Tag | Meaning |
| --- | --- |
| extracted core | The TIA core is extracted from its drawn layout (capacitance only) and the other blocks are simulated from their schematic netlists, with the estimated wire loads between them. |
| schematic | Every block, the TIA core included, is simulated from its schematic netlist. |
| model | The Python model of the channel at that corner. |
| logic | The sequencer's RTL in Icarus against its self-checking testbench. No process corner applies. |
| flow | The sequencer synthesised and routed by the OpenROAD flow and timed at the flow's own slow and fast Liberty corners, so the transistor corner does not apply. |
| layout | A check of the drawn TIA core itself (DRC, LVS and extraction). |

## Figures

A figure is the worst of its runs at that corner, against the specification's limit. The corner column also gives the conditions of the worst run (signal `isig`, ambient `iamb`, the stream bench's dark `gap`, mismatch sample).

From the sign-off run of signoff/honpixelreceiver.toml (verdict OPEN, report of 2026-12-25 06:49 UTC):

| Row | Figure | Value | Limit | Corner | Tag | Status |
| --- | --- | --- | --- | --- | --- | --- |
| bit errors in 64, 40 nA peak, 0 and 0.5 uA ambient, typical corner | `rx.errors` | 0 | at most 0 | tt, iamb 0 nA, isig 40 nA (worst of 2) | extracted core | met |
| bit errors in 64, 40 nA peak, 0 and 0.5 uA ambient | `rx.errors` | 0 | at most 0 | tt, iamb 0 nA, isig 40 nA (worst of 2) | extracted core | met |
| bit errors in 64, 40 nA peak, 0 and 0.5 uA ambient | `rx.errors` | 0 | at most 0 | ss_cold, iamb 0 nA, isig 40 nA (worst of 2) | extracted core | met |
| bit errors in 64, 40 nA peak, 0 and 0.5 uA ambient | `rx.errors` | 0 | at most 0 | ss_hot, iamb 0 nA, isig 40 nA (worst of 2) | extracted core | met |
| bit errors in 64, 40 nA peak, 0 and 0.5 uA ambient | `rx.errors` | 0 | at most 0 | ff_hot, iamb 0 nA, isig 40 nA (worst of 2) | extracted core | met |
| bit errors in 64, 1 uA peak, 0 and 0.5 uA ambient | `rx.errors` | 0 | at most 0 | tt, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| bit errors in 64, 1 uA peak, 0 and 0.5 uA ambient | `rx.errors` | 0 | at most 0 | ss_cold, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| bit errors in 64, 1 uA peak, 0 and 0.5 uA ambient | `rx.errors` | 0 | at most 0 | ss_hot, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| bit errors in 64, 1 uA peak, 0 and 0.5 uA ambient | `rx.errors` | 0 | at most 0 | ff_hot, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| half-bit width distortion at 1 uA peak, worst chip, first packet after the dark | `rx.pwd_pct` | 8.99 % | at most 20 % | tt, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| half-bit width distortion at 1 uA peak, worst chip, first packet after the dark | `rx.pwd_pct` | 15.88 % | at most 20 % | ss_cold, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| half-bit width distortion at 1 uA peak, worst chip, first packet after the dark | `rx.pwd_pct` | 9.86 % | at most 20 % | ss_hot, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| half-bit width distortion at 1 uA peak, worst chip, first packet after the dark | `rx.pwd_pct` | 3.98 % | at most 20 % | ff_hot, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| bit errors in 64, 40 nA peak, 0 and 0.5 uA ambient, 20 mismatch samples | `rx.errors` | 0 | at most 0 | tt, iamb 0 nA, isig 40 nA, sample 1 (worst of 40) | extracted core | met |
| supply power of the whole pixel with its reference, 40 nA peak, 0 and 0.5 uA ambient | `rx.power_uw` | 79.4 uW | at most 100 uW | tt, iamb 500 nA, isig 40 nA (worst of 2) | extracted core | met |
| input-referred noise from .noise, 100 kHz to 5 MHz, zero ambient | `noise.in_rms_na` | 1.535 nA | at most 4 nA | tt | extracted core | met |
| input-referred noise from .noise, 100 kHz to 5 MHz, zero ambient | `noise.in_rms_na` | 1.412 nA | at most 4 nA | ss_cold | extracted core | met |
| input-referred noise from .noise, 100 kHz to 5 MHz, zero ambient | `noise.in_rms_na` | 1.965 nA | at most 4 nA | ss_hot | extracted core | met |
| input-referred noise from .noise, 100 kHz to 5 MHz, zero ambient | `noise.in_rms_na` | 1.873 nA | at most 4 nA | ff_hot | extracted core | met |
| phase margin of the transimpedance loop | `loop_tia.pm_deg` | 69.01 deg | at least 50 deg | tt, iamb 500 nA (worst of 2) | extracted core | met |
| phase margin of the transimpedance loop | `loop_tia.pm_deg` | 73.99 deg | at least 50 deg | ss_cold, iamb 500 nA (worst of 2) | extracted core | met |
| phase margin of the transimpedance loop | `loop_tia.pm_deg` | 69.04 deg | at least 50 deg | ss_hot, iamb 0 nA (worst of 2) | extracted core | met |
| phase margin of the transimpedance loop | `loop_tia.pm_deg` | 63.8 deg | at least 50 deg | ff_hot, iamb 0 nA (worst of 2) | extracted core | met |
| phase margin of the Rf replica loop | `loop_replica.pm_deg` | 82.42 deg | at least 50 deg | tt, iamb 500 nA (worst of 2) | extracted core | met |
| phase margin of the Rf replica loop | `loop_replica.pm_deg` | 55.17 deg | at least 50 deg | ss_cold, iamb 0 nA (worst of 2) | extracted core | met |
| phase margin of the Rf replica loop | `loop_replica.pm_deg` | 90.11 deg | at least 50 deg | ss_hot, iamb 500 nA (worst of 2) | extracted core | met |
| phase margin of the Rf replica loop | `loop_replica.pm_deg` | 91.49 deg | at least 50 deg | ff_hot, iamb 500 nA (worst of 2) | extracted core | met |
| phase margin of the rail servo with the whole TIA connected | `loop_rail.pm_deg` | 75.29 deg | at least 50 deg | tt, iamb 0 nA (worst of 2) | extracted core | met |
| phase margin of the rail servo with the whole TIA connected | `loop_rail.pm_deg` | 80.22 deg | at least 50 deg | ss_cold, iamb 0 nA (worst of 2) | extracted core | met |
| phase margin of the rail servo with the whole TIA connected | `loop_rail.pm_deg` | 71.53 deg | at least 50 deg | ss_hot, iamb 0 nA (worst of 2) | extracted core | met |
| phase margin of the rail servo with the whole TIA connected | `loop_rail.pm_deg` | 69.47 deg | at least 50 deg | ff_hot, iamb 0 nA (worst of 2) | extracted core | met |
| phase margin of the ambient canceller loop at 0.5 uA ambient | `loop_canceller.pm_deg` | 89.81 deg | at least 50 deg | tt, iamb 500 nA | extracted core | met |
| phase margin of the ambient canceller loop at 0.5 uA ambient | `loop_canceller.pm_deg` | 89.73 deg | at least 50 deg | ss_cold, iamb 500 nA | extracted core | met |
| phase margin of the ambient canceller loop at 0.5 uA ambient | `loop_canceller.pm_deg` | 90.04 deg | at least 50 deg | ss_hot, iamb 500 nA | extracted core | met |
| phase margin of the ambient canceller loop at 0.5 uA ambient | `loop_canceller.pm_deg` | 90.4 deg | at least 50 deg | ff_hot, iamb 500 nA | extracted core | met |
| settling of the rails, vfb and vdc after vdd reaches 90%, in the dark and at 0.5 uA of ambient | `startup.settle_us` | not measured | at most 10 us |  | extracted core | not measured |
| self-test pass flag, no light | `selftest.pass` | 1 | at least 1 | tt | extracted core | met |
| self-test pass flag, no light | `selftest.pass` | 1 | at least 1 | ss_cold | extracted core | met |
| self-test pass flag, no light | `selftest.pass` | 1 | at least 1 | ss_hot | extracted core | met |
| self-test pass flag, no light | `selftest.pass` | 1 | at least 1 | ff_hot | extracted core | met |
| self-test bit errors, no light | `selftest.errors` | 0 | at most 0 | tt | extracted core | met |
| self-test bit errors, no light | `selftest.errors` | 0 | at most 0 | ss_cold | extracted core | met |
| self-test bit errors, no light | `selftest.errors` | 0 | at most 0 | ss_hot | extracted core | met |
| self-test bit errors, no light | `selftest.errors` | 0 | at most 0 | ff_hot | extracted core | met |
| model's integrated input noise against .noise | `model.noise_error_pct` | 0.1887 % | at most 20 % | tt | model | met |
| model's integrated input noise against .noise | `model.noise_error_pct` | 3.4 % | at most 20 % | ss_cold | model | met |
| model's integrated input noise against .noise | `model.noise_error_pct` | 0.6047 % | at most 20 % | ss_hot | model | met |
| model's integrated input noise against .noise | `model.noise_error_pct` | 0.9507 % | at most 20 % | ff_hot | model | met |
| model's chip error rate over the transistors' rate, long transient with shaped noise at pd | `model_compare.rate_ratio` | 1.143 | 0.33 to 3 | tt | model | met |
| failed checks of the sequencer's self-checking bench | `logic.failures` | 0 | at most 0 | n/a | logic | met |
| unknown outputs after reset in Icarus | `logic.reset_unknown` | 0 | at most 0 | n/a | logic | met |
| worst setup slack, slow corner, 5% derate | `flow.setup_slack_slow_ns` | 4.132 ns | at least 0 ns | n/a | flow | met |
| worst hold slack, slow corner, 5% derate | `flow.hold_slack_slow_ns` | 0.889 ns | at least 0 ns | n/a | flow | met |
| worst setup slack, fast corner, 5% derate | `flow.setup_slack_fast_ns` | 4.784 ns | at least 0 ns | n/a | flow | met |
| worst hold slack, fast corner, 5% derate | `flow.hold_slack_fast_ns` | 0.24 ns | at least 0 ns | n/a | flow | met |
| routing DRC violations of the routed sequencer | `flow.drc_violations` | 0 | at most 0 | n/a | flow | met |
| bit errors in 64 at 4 uA peak, 20 dB of optical range | `rx.errors` | 53 | at most 0 | tt, iamb 0 nA, isig 4000 nA | extracted core | missed (stretch) |
| bit errors in 64 at 4 uA peak, 20 dB of optical range | `rx.errors` | 0 | at most 0 | ss_cold, iamb 0 nA, isig 4000 nA | extracted core | met (stretch) |
| bit errors in 64 at 4 uA peak, 20 dB of optical range | `rx.errors` | 63 | at most 0 | ss_hot, iamb 0 nA, isig 4000 nA | extracted core | missed (stretch) |
| bit errors in 64 at 4 uA peak, 20 dB of optical range | `rx.errors` | 46 | at most 0 | ff_hot, iamb 0 nA, isig 4000 nA | extracted core | missed (stretch) |
| model sensitivity at a bit error rate of 1e-6 | `model.sensitivity_na` | 24.55 nA | at most 30 nA | tt | model | met (stretch) |
| model sensitivity at a bit error rate of 1e-6 | `model.sensitivity_na` | 22.32 nA | at most 30 nA | ss_cold | model | met (stretch) |
| model sensitivity at a bit error rate of 1e-6 | `model.sensitivity_na` | 26.8 nA | at most 30 nA | ss_hot | model | met (stretch) |
| model sensitivity at a bit error rate of 1e-6 | `model.sensitivity_na` | 28.98 nA | at most 30 nA | ff_hot | model | met (stretch) |
| post-amplifier offset referred to the TIA output, untrimmed | `trip.offset_mv` | -0.4977 mV | -3 to 3 mV | tt, 3sigma of 20 samples (worst of 2) | extracted core | met (stretch) |
| phase margin of the transimpedance loop over 100 fixed-seed mismatch samples, zero ambient | `loop_tia.pm_deg` | 59.58 deg | at least 50 deg | tt, sample 68 (worst of 100) | extracted core | met |
| phase margin of the transimpedance loop over 100 fixed-seed mismatch samples, zero ambient | `loop_tia.pm_deg` | 60.99 deg | at least 50 deg | ss_hot, sample 68 (worst of 100) | extracted core | met |
| phase margin of the transimpedance loop with vtia3 held at its lowest in a 1 uA burst and the canceller frozen | `droop.pm_deg` | 64.92 deg | at least 50 deg | tt, iamb 500 nA, isig 1000 nA (worst of 2) | extracted core | met |
| phase margin of the transimpedance loop with vtia3 held at its lowest in a 1 uA burst and the canceller frozen | `droop.pm_deg` | 68.38 deg | at least 50 deg | ss_cold, iamb 500 nA, isig 1000 nA (worst of 2) | extracted core | met |
| phase margin of the transimpedance loop with vtia3 held at its lowest in a 1 uA burst and the canceller frozen | `droop.pm_deg` | 68.8 deg | at least 50 deg | ss_hot, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| phase margin of the transimpedance loop with vtia3 held at its lowest in a 1 uA burst and the canceller frozen | `droop.pm_deg` | 64.28 deg | at least 50 deg | ff_hot, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| width error of rxd's low pulse in the first dark chip after a 400 ns light run at 1 uA | `droop.first_dark_pwd` | 8.973 % | at most 20 % | tt, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| width error of rxd's low pulse in the first dark chip after a 400 ns light run at 1 uA | `droop.first_dark_pwd` | 15.51 % | at most 20 % | ss_cold, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| width error of rxd's low pulse in the first dark chip after a 400 ns light run at 1 uA | `droop.first_dark_pwd` | 9.804 % | at most 20 % | ss_hot, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| width error of rxd's low pulse in the first dark chip after a 400 ns light run at 1 uA | `droop.first_dark_pwd` | 2.976 % | at most 20 % | ff_hot, iamb 0 nA, isig 1000 nA (worst of 2) | extracted core | met |
| overshoot of the TIA output for a 400 ns step of 40 nA, against the 4.3% of a maximally flat pole pair | `response.overshoot_pct` | 1.672 % | at most 4.3 % | tt, iamb 500 nA (worst of 2) | extracted core | met |
| overshoot of the TIA output for a 400 ns step of 40 nA, against the 4.3% of a maximally flat pole pair | `response.overshoot_pct` | 0.8518 % | at most 4.3 % | ss_cold, iamb 500 nA (worst of 2) | extracted core | met |
| overshoot of the TIA output for a 400 ns step of 40 nA, against the 4.3% of a maximally flat pole pair | `response.overshoot_pct` | 0.4374 % | at most 4.3 % | ss_hot, iamb 500 nA (worst of 2) | extracted core | met |
| overshoot of the TIA output for a 400 ns step of 40 nA, against the 4.3% of a maximally flat pole pair | `response.overshoot_pct` | 3.797 % | at most 4.3 % | ff_hot, iamb 500 nA (worst of 2) | extracted core | met |
| settling of the post amplifier's offset trim after a 1 us supply ramp, from vdd at 90%, to within 6 mV of its operating point (about 1 mV at the pair's gate), no light | `startup.trim_settle_us` | 0 us | at most 10 us | tt | extracted core | met |
| settling of the post amplifier's offset trim after a 1 us supply ramp, from vdd at 90%, to within 6 mV of its operating point (about 1 mV at the pair's gate), no light | `startup.trim_settle_us` | 0 us | at most 10 us | ss_cold | extracted core | met |
| settling of the post amplifier's offset trim after a 1 us supply ramp, from vdd at 90%, to within 6 mV of its operating point (about 1 mV at the pair's gate), no light | `startup.trim_settle_us` | 0 us | at most 10 us | ss_hot | extracted core | met |
| settling of the post amplifier's offset trim after a 1 us supply ramp, from vdd at 90%, to within 6 mV of its operating point (about 1 mV at the pair's gate), no light | `startup.trim_settle_us` | 0 us | at most 10 us | ff_hot | extracted core | met |
| upper -3 dB frequency of the transfer from pd to the comparator's input, against its value at 500 kHz | `band.band_mhz` | 3.638 MHz | 3 to 3.75 MHz | tt, iamb 500 nA (worst of 2) | extracted core | met |
| upper -3 dB frequency of the transfer from pd to the comparator's input, against its value at 500 kHz | `band.band_mhz` | 3.175 MHz | 3 to 3.75 MHz | ss_cold, iamb 0 nA (worst of 2) | extracted core | met |
| upper -3 dB frequency of the transfer from pd to the comparator's input, against its value at 500 kHz | `band.band_mhz` | 3.054 MHz | 3 to 3.75 MHz | ss_hot, iamb 500 nA (worst of 2) | extracted core | met |
| upper -3 dB frequency of the transfer from pd to the comparator's input, against its value at 500 kHz | `band.band_mhz` | 3.7 MHz | 3 to 3.75 MHz | ff_hot, iamb 0 nA (worst of 2) | extracted core | met |
| post-amplifier offset referred to the TIA output, offset loop held at its power-up value | `trip.offset_mv` | 12.62 mV | -3 to 3 mV | tt, trim_held 1, 3sigma of 20 samples (worst of 2) | extracted core | missed (stretch) |
| model's integrated input noise against .noise at 0.5 uA of ambient, both without the ambient's shot noise | `model.noise_error_ambient_pct` | 0.1923 % | at most 20 % | tt | model | met |
| model's integrated input noise against .noise at 0.5 uA of ambient, both without the ambient's shot noise | `model.noise_error_ambient_pct` | 2.477 % | at most 20 % | ss_cold | model | met |
| model's integrated input noise against .noise at 0.5 uA of ambient, both without the ambient's shot noise | `model.noise_error_ambient_pct` | 0.515 % | at most 20 % | ss_hot | model | met |
| model's integrated input noise against .noise at 0.5 uA of ambient, both without the ambient's shot noise | `model.noise_error_ambient_pct` | 0.7852 % | at most 20 % | ff_hot | model | met |
| model's chip error rate over the transistors' rate at the other locked corners, long transient with shaped noise at pd | `model_compare.rate_ratio` | 1.455 | 0.33 to 3 | ss_cold | model | met |
| model's chip error rate over the transistors' rate at the other locked corners, long transient with shaped noise at pd | `model_compare.rate_ratio` | 2 | 0.33 to 3 | ss_hot | model | met |
| model's chip error rate over the transistors' rate at the other locked corners, long transient with shaped noise at pd | `model_compare.rate_ratio` | 0.6957 | 0.33 to 3 | ff_hot | model | met |
| noise at the comparator's input referred to pd, with the ambient's shot noise and the sink's own noise, at the ambient that sets the sensitivity | `model.decision_sigma_na` | 2.355 nA | at most 2.3 nA | tt | model | missed |
| noise at the comparator's input referred to pd, with the ambient's shot noise and the sink's own noise, at the ambient that sets the sensitivity | `model.decision_sigma_na` | 1.952 nA | at most 2.3 nA | ss_cold | model | met |
| noise at the comparator's input referred to pd, with the ambient's shot noise and the sink's own noise, at the ambient that sets the sensitivity | `model.decision_sigma_na` | 2.441 nA | at most 2.3 nA | ss_hot | model | missed |
| noise at the comparator's input referred to pd, with the ambient's shot noise and the sink's own noise, at the ambient that sets the sensitivity | `model.decision_sigma_na` | 2.983 nA | at most 2.3 nA | ff_hot | model | missed |
| the rail servo, its reference and its zero resistor together, input noise from 100 kHz to 4.73 MHz, zero ambient | `model.rail_noise_na` | 0.6345 nA | at most 0.8 nA | tt | model | met |
| the rail servo, its reference and its zero resistor together, input noise from 100 kHz to 4.73 MHz, zero ambient | `model.rail_noise_na` | 0.7304 nA | at most 0.8 nA | ss_cold | model | met |
| the rail servo, its reference and its zero resistor together, input noise from 100 kHz to 4.73 MHz, zero ambient | `model.rail_noise_na` | 0.6633 nA | at most 0.8 nA | ss_hot | model | met |
| the rail servo, its reference and its zero resistor together, input noise from 100 kHz to 4.73 MHz, zero ambient | `model.rail_noise_na` | 0.5888 nA | at most 0.8 nA | ff_hot | model | met |
| supply power of the whole pixel with its reference, 40 nA peak, 0 and 0.5 uA ambient, against the budget that leaves room for the signal detect | `rx.power_uw` | 79.4 uW | at most 80 uW | tt, iamb 500 nA, isig 40 nA (worst of 2) | extracted core | met |
| bit errors in 64 of a packet sent 20, 30 and 40 us after a 600 us stream, 1 uA peak, 0 and 0.5 uA ambient | `stream.errors` | 0 | at most 0 | tt, gap 20 us, iamb 0 nA, isig 1000 nA (worst of 6) | extracted core | met |
| bit errors in 64 of a packet sent 20, 30 and 40 us after a 600 us stream, 1 uA peak, 0 and 0.5 uA ambient | `stream.errors` | 0 | at most 0 | ss_cold, gap 20 us, iamb 0 nA, isig 1000 nA (worst of 6) | extracted core | met |
| bit errors in 64 of a packet sent 20, 30 and 40 us after a 600 us stream, 1 uA peak, 0 and 0.5 uA ambient | `stream.errors` | 0 | at most 0 | ss_hot, gap 20 us, iamb 0 nA, isig 1000 nA (worst of 6) | extracted core | met |
| bit errors in 64 of a packet sent 20, 30 and 40 us after a 600 us stream, 1 uA peak, 0 and 0.5 uA ambient | `stream.errors` | 0 | at most 0 | ff_hot, gap 20 us, iamb 0 nA, isig 1000 nA (worst of 6) | extracted core | met |
| half-bit width distortion of a packet sent 20, 30 and 40 us after a 600 us stream, 1 uA peak, worst chip | `stream.pwd_pct` | 9.3 % | at most 20 % | tt, gap 30 us, iamb 0 nA, isig 1000 nA (worst of 6) | extracted core | met |
| half-bit width distortion of a packet sent 20, 30 and 40 us after a 600 us stream, 1 uA peak, worst chip | `stream.pwd_pct` | 18.57 % | at most 20 % | ss_cold, gap 40 us, iamb 0 nA, isig 1000 nA (worst of 6) | extracted core | met |
| half-bit width distortion of a packet sent 20, 30 and 40 us after a 600 us stream, 1 uA peak, worst chip | `stream.pwd_pct` | 8.68 % | at most 20 % | ss_hot, gap 30 us, iamb 0 nA, isig 1000 nA (worst of 6) | extracted core | met |
| half-bit width distortion of a packet sent 20, 30 and 40 us after a 600 us stream, 1 uA peak, worst chip | `stream.pwd_pct` | 4.25 % | at most 20 % | ff_hot, gap 20 us, iamb 0 nA, isig 1000 nA (worst of 6) | extracted core | met |

From the sign-off run of signoff/tia.toml (verdict PASS, report of 2026-12-25 05:07 UTC):

| Row | Figure | Value | Limit | Corner | Tag | Status |
| --- | --- | --- | --- | --- | --- | --- |
| input noise 100 kHz to 5 MHz at zero ambient, referred to the photodiode current, with the extracted TIA core | `noise.in_rms_na` | 1.535 nA | at most 4 nA | tt | extracted core | met |
| input noise 100 kHz to 5 MHz at zero ambient, referred to the photodiode current, with the extracted TIA core | `noise.in_rms_na` | 1.412 nA | at most 4 nA | ss_cold | extracted core | met |
| input noise 100 kHz to 5 MHz at zero ambient, referred to the photodiode current, with the extracted TIA core | `noise.in_rms_na` | 1.965 nA | at most 4 nA | ss_hot | extracted core | met |
| input noise 100 kHz to 5 MHz at zero ambient, referred to the photodiode current, with the extracted TIA core | `noise.in_rms_na` | 1.873 nA | at most 4 nA | ff_hot | extracted core | met |
| DRC of tia | `drc` | no violation | no violation | n/a | layout | met |
| LVS of tia | `lvs` | 37 devices and 12 ports match | match | n/a | layout | met |
| PEX of tia | `pex` | 99.54 fF and 0 resistors of wiring | none | n/a | layout | met |

The rows that were not measured, with the run's reason:

- startup: 4 of 8 runs gave no value: at tt iamb=5e-07, the post of bench startup exited with 1: startup: error: settle_us is not measured because vtia3 ends 52.9 mV from its final 1.119 V and vdc ends 514.5 mV from its final 0.577 V (the run ends at 30 us)

## Plots

### Transimpedance and input noise

![Transimpedance and input noise](datasheet/noise.png)

Transimpedance and input-referred noise density at every corner from the model (tag model), with the .noise density it was fitted to dashed, from the model bench of the sign-off run of signoff/honpixelreceiver.toml (verdict OPEN, report of 2026-12-25 06:49 UTC).

### Bit error rate

![Bit error rate](datasheet/ber.png)

Bit error rate against peak signal at every corner from the model (tag model), from the model bench of the sign-off run of signoff/honpixelreceiver.toml (verdict OPEN, report of 2026-12-25 06:49 UTC), with 40 nA and rates of 1e-6 and 1e-9 dotted. The crosses are the transistors' chip error rate in the long transient of model_compare (tag extracted core), 23 errors in 1,600 chips at 10.1 nA at ff_hot; 11 errors in 1,600 chips at 6.51 nA at ss_cold; 8 errors in 1,600 chips at 8.73 nA at ss_hot; 14 errors in 1,600 chips at 7.78 nA at tt, each drawn on the model's dashed chip error rate of the nominal pixel at its corner.

### Reception at 40 nA

![Reception at 40 nA](datasheet/reception.png)

The TIA output and `rxd` over the first 24 chips of the payload at 40 nA peak with no ambient at tt (tag extracted core), from the reception bench of the sign-off run of signoff/honpixelreceiver.toml (verdict OPEN, report of 2026-12-25 06:49 UTC). The light chips are shaded as they should arrive, 101 ns after they were sent, the latency that the decoder measured in the same run.

### Compression

![Compression](datasheet/compression.png)

TIA output against input current at tt from the model (tag model), from the model bench of the sign-off run of signoff/honpixelreceiver.toml (verdict OPEN, report of 2026-12-25 06:49 UTC).

### Layout of the TIA core

![Layout of the TIA core](tia_layout.png)

The TIA core as the layout script draws it, pictured by `make layout-plot`. The picture is committed and is not made by the sign-off run, which extracts the same drawing.
