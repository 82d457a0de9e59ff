* slow vrail=1.26
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=7 reltol=1e-4 method=gear
.temp 125
.param vdd=3.0
.param vrail=1.26
