* tgate: CMOS transmission gate, the sampling and reference switch of every
* branch, DAC and integrator 2 (architecture section 4, "Switches").
* Ports: a b (the two terminals), en (on when high), enb (its complement).
* Parameters: wn, wp in um, set by the instantiating cell in proportion to the
* capacitor that the switch serves, so that every branch sees the same Ron*C
* (review R1: Ron*C from 0.05 to 0.85 V is printed by the switch bench).
* L = 0.15 um: minimum length, least Ron per gate charge; the NMOS half carries
* the low range (VCM = 0.45 V sits where it conducts at ss_cold), the PMOS half
* the upper range.
.subckt tgate a b en enb vdd vss wn=1 wp=1
XMN a en  b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends tgate
