kind = "models"
kit = "sky130"

[models]
no_liberty = "a channel with no Liberty view"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "bandwidth"
figure = "ac.bw_khz"
min = 200
unit = "kHz"
about = "-3 dB bandwidth of the transimpedance, 1 pF source"

[[spec]]
name = "noise"
figure = "noise.in_rms_pa"
max = 12
unit = "pA"
about = "input-referred noise, 100 Hz to 100 kHz # not a comment"
at = {temp = [0, 70]}

[[spec]]
name = "dc_offset"
figure = "dcop.offset_mv"
min = -50
max = 50
unit = "mV"

[[spec]]
name = "recover"
figure = "model.recover_ms"
max = 300
unit = "ms"
about = "back within 50 mV after a 1 nA step, on the model"

[[spec]]
name = "sequencer_bench"
figure = "seq.failures"
max = 0
about = "self-checking bench and reset test in Icarus"
corners = ["tt"]
reason = "logic simulation has no analog corner"
