[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.15
temp = 0

[[spec]]
name = "psrr_10hz"
figure = "psrr.psrr_10hz_db"
min = 46
unit = "dB"
about = "PSRR at 10 Hz"

[[spec]]
name = "load_step_dv"
figure = "load_step.dv_max_mv"
max = 100
unit = "mV"
about = "load step excursion"

[[spec]]
name = "vout_low"
figure = "regulation.vout_min_v"
min = 0.864
unit = "V"
statistic = "3sigma"
about = "lowest output"
