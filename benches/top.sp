top: the whole modulator as transistors, clocked by clkgen through d_cosim
.include $ROOT/cells/dac.spice
.include $ROOT/cells/int2.spice
.include $ROOT/cells/clkgen_cosim.spice
.include $ROOT/cells/digsieve.spice
.model clkgen_vl d_cosim simulation="$ROOT/build/cosim/clkgen_cosim.so" delay=0.2n
.options klu

* input common mode offset from VCM
.param vin_cm_offset=0

* supplies, references and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vrp refp 0 {vrefp}
Vrn refn 0 {vrefn}

* input at half scale, 0.4 V differential through 100 ohm a side
Vinp sp 0 {vcm+vin_cm_offset+0.2}
Vinn sn 0 {vcm+vin_cm_offset-0.2}
Rsp sp inp 100
Rsn sn inn 100

* master clock with a pad's 1 ns edges, reset low for 100 ns
Vclk clk 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst rst_n 0 PWL(0 0 100n 0 101n {vdd})

* modulator and its pad loads
Xdut inp inn refp refn vcm ibias clk rst_n dout fs vdd 0 digsieve
Cdout dout 0 100f
Cfs fs 0 100f

* bad start: both CMFB control nodes at the VDD rail
* Integrator 1 is the drawn core's flat extraction, where its OTA's control
* node is xota_ctl; signoff maps no schematic name inside digsieve, so this
* bench runs on the extraction only. ngspice stops on an .ic of a missing
* node when its value is a parameter, so a wrong name is caught.
.ic v(xdut.xi1.xota_ctl)={vdd} v(xdut.xi2.xota.ctl)={vdd}

* tail replica: one 20/1 um finger at the tail's gate and drain voltages, on
* its own supply so that VDD's current is the modulator's alone. The drawn
* core's devices carry no schematic names, so the tail's Vdsat is read from
* this copy; its drain net is the extraction's name, as above.
Etrg trg 0 xdut.ib1 0 1
Etrd trd 0 xdut.xi1.xota_xa_cs 0 1
Vtrs trs 0 {vdd}
XMtr trd trg trs trs sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74

* saved nodes
.save v(dout) v(fs) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(xdut.ti)
+ v(vdd) v(xdut.xi1.xota_xa_cs) v(xdut.sum1p) v(xdut.sum1n) v(xdut.vcmi) @m.xmtr.msky130_fd_pr__pfet_01v8[vdsat]

* 72 periods
* A 5 ns largest step cut the points from 1,268 to 1,184 a period against 2 ns,
* with the tail margin, the summing nodes' common mode and the power within
* 0.02 mV, 0.02 mV and 0.0002 mW, and the same ones density.
.control
set wr_singlescale
set wr_vecnames
echo "top: 72 periods from a bad start"
tran 1n 36.2u 0 5n
let tail_vsd = v(vdd) - v(xdut.xi1.xota_xa_cs)
let tail_vdsat = @m.xmtr.msky130_fd_pr__pfet_01v8[vdsat]
let sum_cm = (v(xdut.sum1p) + v(xdut.sum1n))/2 - v(xdut.vcmi)
wrdata top.txt v(dout) v(fs) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(xdut.ti) tail_vsd tail_vdsat sum_cm
echo "top_runs = 1"
.endc
.end
