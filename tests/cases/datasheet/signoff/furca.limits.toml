kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "gain_500n"
figure = "wake.sinc2_error_pct"
max = 2
unit = "%"
about = "128-cycle sinc2 output at 500 nA, error from half of full scale"

[[spec]]
name = "k1_trimmed_mismatch"
figure = "coefficient.k1_error_pct"
max = 5
samples = 5
unit = "%"
about = "first integrator coefficient after trim over mismatch samples"

[[spec]]
name = "int1_stability"
figure = "stb1.pm_deg"
min = 55
unit = "deg"
about = "first integrator loop phase margin"

[[spec]]
name = "sndr_model"
figure = "model.sndr_db"
min = 72
unit = "dB"
corners = ["slow"]
reason = "the model runs with slow-corner parameters"
about = "model SNDR in band at -6 dBFS"

[[spec]]
name = "model_agreement"
figure = "agree.sinc2_diff_pct"
max = 1.5
unit = "%"
about = "model against transistors, 128-cycle sinc2 output, % of full scale"

[[spec]]
name = "logic_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times the logic at its Liberty corners"
about = "worst setup slack of the routed logic, slow and fast corners"
