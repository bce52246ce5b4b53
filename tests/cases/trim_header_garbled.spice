* run at ss, 1.62 V, 125 C, with its temperature line lost
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.param vdd=1.62
