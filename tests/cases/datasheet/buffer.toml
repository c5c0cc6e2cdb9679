[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.45
temp = 0

[[cell]]
name = "buffer"
layout = "build/buffer.gds"
parasitics = "c"

[[bench]]
name = "slew"
deck = "slew.sp"

[[bench]]
name = "iq"
deck = "iq.sp"

[[bench]]
name = "offset"
deck = "offset.sp"

[[bench]]
name = "loop_gain"
deck = "loop_gain.sp"

[[bench]]
name = "function"
deck = "function.sp"

[[spec]]
name = "iq"
figure = "iq.iq_ua"
max = 3.0
unit = "uA"
corners = ["tt"]
at = {temp = [0, 27, 70]}

[[spec]]
name = "slew"
figure = "slew.slew_min_vpms"
min = 0.5
unit = "V/ms"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -18
max = 18
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "phase_margin"
figure = "loop_gain.phase_margin_deg"
min = 45
unit = "deg"
at = {cload = ["4.7n", "22n"]}

[[spec]]
name = "wake_glitch"
figure = "function.wake_glitch_mv"
max = 10
unit = "mV"
about = "wake glitch; a project target, not a limit of the specification"

[[spec]]
name = "function_temperature"
figure = "function.track_error_mv"
max = 20
unit = "mV"
at = {temp = [0, 70]}

[[spec]]
name = "model_slew"
figure = "model.slew_rise_error_pct"
max = 20
unit = "%"
