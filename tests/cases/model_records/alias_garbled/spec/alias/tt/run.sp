* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.param rsrc=100
Rsp sp inp {rsrc}
.end
