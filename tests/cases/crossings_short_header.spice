* ss without the linear rescap file
.param corner_factor=1
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/continuous/models_resistors.spice
.include /kit/corners/ss.spice
.include /kit/rescap/res_high__cap_high.spice
.option seed=1
.temp 85
.param vdd=1.62
