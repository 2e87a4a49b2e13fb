# test configuration: one full-power row, low-power rows of every bench kind, a stretch row
kind = "models"

[[spec]]
name = "power"
about = "Supply power from the transient, filter running, calibration done"
figure = "filter.p_mw"
max = 8.0
unit = "mW"
corners = ["tt"]
reason = "tt"

[[spec]]
name = "lp_fc"
about = "Calibrated cutoff error in low-power mode at FSEL 0 and 16"
figure = "filter.lp_fc_err_pct"
min = -4.0
max = 4.0
unit = "%"
samples = 2
corners = ["tt", "ss_hot"]
reason = "samples"

[[spec]]
name = "lp_fc_tight"
about = "Calibrated cutoff error in low-power mode at FSEL 0 and 16, tight"
figure = "filter.lp_fc_err_pct"
min = -2.0
max = 2.0
unit = "%"
samples = 2
corners = ["tt", "ss_hot"]
reason = "samples"
stretch = true

[[spec]]
name = "lp_im3_tight"
about = "IM3 in low-power mode, tight"
figure = "im3.lp_im3_dbc"
max = -66.0
unit = "dBc"
stretch = true

[[spec]]
name = "lp_switch"
about = "Change of the output common mode and differential offset after each LOWP edge"
figure = "mode.lp_switch_mv"
max = 20.0
unit = "mV"

[[spec]]
name = "model_lp_fc"
about = "Model cutoff against transistors, FSEL 16 in low-power mode, calibrated"
figure = "model.lp_fc_diff_pct"
min = -2.0
max = 2.0
unit = "%"
corners = ["tt"]
reason = "tt"
