* corner_sims stand-in header: one .temp line and vdd, as signoff writes them
.option seed=1
.temp 25
.param vdd=3.3
