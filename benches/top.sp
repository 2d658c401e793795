top: the whole modulator as transistors, clocked by clkgen through d_cosim
* digsieve at half scale: 0.4 V diff DC (0.65/0.25 V) through 100 ohm per
* side, REFP/REFN/VCM and IBIAS from the corner, 20 MHz master clock, rst_n low
* for the first 100 ns. 72 periods of 500 ns. Bad start (review R3): both
* OTAs' CMFB control nodes start at the VDD rail (.ic), every integrator node at 0.
* benches/top_post.py reads top.txt and prints the ones density over periods
* 9..72 (dout read 5 ns after each rise of fs, the 9th to the 72nd), the supply
* power over the same periods (a transient average of VDD's current, the
* IBIAS source included; the references are the bench's), the output common
* modes at the end of period 8 (review R3), and the least time from d
* changing to integrator 2's transfer ending (review R4: >= 40 ns). Over the
* same periods it prints the least dynamic margin of integrator 1's OTA tail
* (its Vsd less its Vdsat) and the summing nodes' common mode against VCMI at
* each period's end, the worst and the last.
.include $ROOT/cells/dac.spice
.include $ROOT/cells/int2.spice
.include $ROOT/cells/clkgen_cosim.spice
.include $ROOT/cells/digsieve.spice
.model clkgen_vl d_cosim simulation="$ROOT/build/cosim/clkgen_cosim.so" delay=0.2n
.options klu
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vrp refp 0 {vrefp}
Vrn refn 0 {vrefn}
Vinp sp 0 {vcm+0.2}
Vinn sn 0 {vcm-0.2}
Rsp sp inp 100
Rsn sn inn 100
* CLK edges of 10 ps: the adc_bridge acts at the first time point past the
* threshold, so slow edges would move the phases by up to 0.1 ns.
Vclk clk 0 PULSE(0 {vdd} 25n 10p 10p 24.99n 50n)
Vrst rst_n 0 PWL(0 0 100n 0 100.2n {vdd})
Xdut inp inn refp refn vcm ibias clk rst_n dout fs vdd 0 digsieve
Cdout dout 0 100f
Cfs fs 0 100f
* Integrator 1 is the drawn core's extraction, which is flat: its OTA's
* control node is xota_ctl there. signoff did not map the schematic's name
* to it inside digsieve (it does in settle, where the deck holds the core
* itself), so this bench runs on the extraction only. ngspice 45 stops on an
* .ic whose node is missing when its value is a parameter, so a wrong name
* is caught.
.ic v(xdut.xi1.xota_ctl)={vdd} v(xdut.xi2.xota.ctl)={vdd}
* tail replica: one 20/1 um finger at the tail's gate and drain voltages, on
* its own supply so that VDD's current is the modulator's alone. The drawn
* core's devices carry no schematic names, so the tail's Vdsat is read from
* this copy; its drain net is the extraction's name, as above.
Etrg trg 0 xdut.ib1 0 1
Etrd trd 0 xdut.xi1.xota_xa_cs 0 1
Vtrs trs 0 {vdd}
XMtr trd trg trs trs sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
.save v(dout) v(fs) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(xdut.ti)
+ v(vdd) v(xdut.xi1.xota_xa_cs) v(xdut.sum1p) v(xdut.sum1n) v(xdut.vcmi) @m.xmtr.msky130_fd_pr__pfet_01v8[vdsat]
.control
set wr_singlescale
set wr_vecnames
tran 1n 36.2u 0 2n
let tail_vsd = v(vdd) - v(xdut.xi1.xota_xa_cs)
let tail_vdsat = @m.xmtr.msky130_fd_pr__pfet_01v8[vdsat]
let sum_cm = (v(xdut.sum1p) + v(xdut.sum1n))/2 - v(xdut.vcmi)
wrdata top.txt v(dout) v(fs) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(xdut.ti) tail_vsd tail_vdsat sum_cm
echo "top_runs = 1"
.endc
.end
