* No int1_core subcircuit
.subckt ota inp inn
C1 inp inn 1f
.ends ota
