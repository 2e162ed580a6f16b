kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 0.25
unit = "MHz"
at = { cload = "1n", vout = 0.3 }

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = { cload = ["150p", "1.5n"], vout = 0.3 }

[[spec]]
name = "settling"
figure = "settle.t_settle_us"
max = 12
unit = "us"
at = { cload = "1.5n" }

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 4
unit = "mV"
at = { vout = 0.3 }
samples = 30
statistic = "sigma"

[[spec]]
name = "idd"
figure = "supply.idd_ua"
max = 80
unit = "uA"
at = { cload = "1n", vout = [0.15, 0.3, 0.5] }
corners = ["tt"]

[[spec]]
name = "ramp"
figure = "ramp.inl_mv"
max = 0.35
unit = "mV"
at = { cload = "1n" }

[[spec]]
name = "startup"
figure = "startup.t_ready_us"
max = 50
unit = "us"
at = { tr_vdd = ["1u", "1m"], cload = "1.5n" }
