# The main job's rows with ugf held at 1.5 nF, a load that the main job's 1 nF run is not.

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = { cload = ["150p", "1.5n"], vout = [0.15, 0.3, 0.5] }

[[spec]]
name = "gm_150p"
figure = "loop.gm_db"
min = 6
unit = "dB"
at = { cload = "150p", vout = [0.15, 0.3, 0.5] }
stretch = true

[[spec]]
name = "own_r3_local_pm"
figure = "local.ll_pm_deg"
min = 45
unit = "deg"
at = { cload = "150p" }

[[spec]]
name = "own_r3_local_gm"
figure = "local.ll_gm_db"
min = 6
unit = "dB"
at = { cload = "150p" }
stretch = true

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 0.25
unit = "MHz"
at = { cload = "1.5n", vout = 0.3 }

[[spec]]
name = "dc_gain"
figure = "loop.a0_db"
min = 80
unit = "dB"
at = { cload = "1n", vout = [0.15, 0.3, 0.5] }

[[spec]]
name = "own_heavy_pm"
figure = "loop.pm_deg"
min = 50
unit = "deg"
at = { cload = "1.5n", vout = [0.15, 0.3, 0.5] }

[[spec]]
name = "ramp_tt"
figure = "ramp.inl_mv"
max = 0.35
unit = "mV"
at = { cload = "1n" }
corners = ["tt"]

[[spec]]
name = "own_ramp_1n"
figure = "ramp.inl_mv"
max = 0.28
unit = "mV"
at = { cload = "1n" }

[[spec]]
name = "own_pd_wake"
figure = "powerdown.t_ready_us"
max = 20
unit = "us"
at = { cload = "1.5n", vin = [0.3, 0.5] }

[[spec]]
name = "own_pd_idd"
figure = "powerdown.idd_off_na"
max = 100
unit = "nA"
at = { cload = "1.5n" }
corners = ["tt"]
