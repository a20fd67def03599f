# Made-up configuration for the datasheet tests: two corners and one row of each kind
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "reception"
about = "bit errors in 64, 40 nA peak"
figure = "rx.errors"
max = 0
at = {isig = 40e-9, iamb = [0, 0.5e-6]}

[[spec]]
name = "noise"
about = "input-referred noise"
figure = "noise.in_rms_na"
unit = "nA"
max = 4

[[spec]]
name = "pm_tia"
about = "phase margin of the transimpedance loop"
figure = "loop_tia.pm_deg"
unit = "deg"
min = 50

[[spec]]
name = "model_noise"
about = "model's integrated input noise against .noise"
figure = "model.noise_error_pct"
unit = "%"
max = 20

[[spec]]
name = "logic_failures"
about = "failed checks of the sequencer's self-checking bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_setup_slow"
about = "worst setup slack, slow corner"
figure = "flow.setup_slack_slow_ns"
unit = "ns"
min = 0
corners = ["tt"]

[[spec]]
name = "offset"
about = "post-amplifier offset"
figure = "trip.offset_mv"
unit = "mV"
min = -3
max = 3
stretch = true

[[spec]]
name = "stretch_sensitivity"
about = "model sensitivity at a bit error rate of 1e-6"
figure = "model.sensitivity_na"
unit = "nA"
max = 30
stretch = true

[[spec]]
name = "overload"
about = "bit errors in 64, 1 uA peak"
figure = "rx.errors"
max = 0
at = {isig = 1e-6, iamb = [0, 0.5e-6]}

[[spec]]
name = "power"
about = "supply power of the whole pixel"
figure = "rx.power_uw"
unit = "uW"
max = 100
at = {isig = 40e-9, iamb = [0, 0.5e-6]}
corners = ["tt"]

[[spec]]
name = "startup"
about = "settling of the rails after vdd reaches 90%"
figure = "startup.settle_us"
unit = "us"
max = 10
at = {iamb = [0, 0.5e-6]}

[[spec]]
name = "stretch_4u"
about = "bit errors in 64 at 4 uA peak"
figure = "rx.errors"
max = 0
at = {isig = 4e-6, iamb = 0}
stretch = true

[[spec]]
name = "offset_held"
about = "post-amplifier offset, loop held"
figure = "trip.offset_mv"
unit = "mV"
min = -3
max = 3
at = {trim_held = 1}
stretch = true
