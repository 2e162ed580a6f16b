include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "own_ramp_load"
figure = "ramp.inl_mv"
max = 0.35
unit = "mV"
at = { cload = ["150p", "1.5n"] }

[[spec]]
name = "own_r17_iq"
figure = "supply.iq_ua"
min = 6.5
max = 12.2
unit = "uA"
at = { vout = 0.3 }
stretch = true

[[spec]]
name = "own_offset_corners"
figure = "offset.vos_mv"
max = 4
unit = "mV"
at = { vout = 0.3 }
samples = 30
statistic = "sigma"
corners = ["ss_cold", "ff_hot"]

[[spec]]
name = "own_mc_pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = { cload = "1.5n", vout = 0.15 }
samples = 2
corners = ["ss_cold"]

[[spec]]
name = "own_lost"
figure = "local.ll_pm_deg"
min = 45
unit = "deg"
at = { cload = "150p" }

[[spec]]
name = "own_pz_gbw"
figure = "polezero.gbw_ratio"
min = 0.8
max = 1.25
at = { cload = ["150p", "1.5n"] }
stretch = true
