* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/ngspice/capacitors/sky130_fd_pr__model__cap_mim.model.spice
.end
