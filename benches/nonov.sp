nonov: non-overlap driver, k = 1, 2.4 and 4.77, 50 fF * k on every output
* One ideal 2 MHz phase, 0.3 ns edges as the clkgen_cosim outputs, drives
* every copy. The driver keeps no state beyond its input's level, so the
* first period after the operating point is measured. Suffixes _k24 and _k48
* give k = 2.4 and 4.77; t_se_skew_ps is branch 2's sampling instant less
* branch 1's (review R5).

Vdd vdd 0 {vdd}
Vin in  0 PULSE(0 {vdd} 100n 0.3n 0.3n 99.7n 500n)

X1  in t1 tb1 s1 sb1 se1 vdd 0 nonov k=1
X24 in t24 tb24 s24 sb24 se24 vdd 0 nonov k=2.4
X48 in t48 tb48 s48 sb48 se48 vdd 0 nonov k=4.77
* 50 fF * k on every output
Cse1 se1 0 50f
Cs1  s1  0 50f
Csb1 sb1 0 50f
Ct1  t1  0 50f
Ctb1 tb1 0 50f
Cse24 se24 0 120f
Cs24  s24  0 120f
Csb24 sb24 0 120f
Ct24  t24  0 120f
Ctb24 tb24 0 120f
Cse48 se48 0 238.5f
Cs48  s48  0 238.5f
Csb48 sb48 0 238.5f
Ct48  t48  0 238.5f
Ctb48 tb48 0 238.5f

* only what the measures read
.save v(in) vdd#branch v(se1) v(s1) v(sb1) v(t1) v(tb1)
+ v(se24) v(s24) v(sb24) v(t24) v(tb24)
+ v(se48) v(s48) v(sb48) v(t48) v(tb48)
.tran 10p 300n
.meas tran tin_r when v(in)={vdd/2} rise=1 td=90n

* ---- copy k = 1 ----
.meas tran se_f1 when v(se1)={vdd/2} fall=1 td=90n
.meas tran s_f1  when v(s1)={vdd/2}  fall=1 td=90n
.meas tran sb_r1 when v(sb1)={vdd/2} rise=1 td=90n
.meas tran t_r1  when v(t1)={vdd/2}  rise=1 td=90n
.meas tran tb_f1 when v(tb1)={vdd/2} fall=1 td=90n
.meas tran t_f1  when v(t1)={vdd/2}  fall=1 td=190n
.meas tran tb_r1 when v(tb1)={vdd/2} rise=1 td=190n
.meas tran se_r1 when v(se1)={vdd/2} rise=1 td=190n
.meas tran s_r1  when v(s1)={vdd/2}  rise=1 td=190n
.meas tran sb_f1 when v(sb1)={vdd/2} fall=1 td=190n
.meas tran er_se1 trig v(se1) val={0.1*vdd} rise=1 td=90n targ v(se1) val={0.9*vdd} rise=1 td=90n
.meas tran ef_se1 trig v(se1) val={0.9*vdd} fall=1 td=90n targ v(se1) val={0.1*vdd} fall=1 td=90n
.meas tran er_s1 trig v(s1) val={0.1*vdd} rise=1 td=90n targ v(s1) val={0.9*vdd} rise=1 td=90n
.meas tran ef_s1 trig v(s1) val={0.9*vdd} fall=1 td=90n targ v(s1) val={0.1*vdd} fall=1 td=90n
.meas tran er_sb1 trig v(sb1) val={0.1*vdd} rise=1 td=90n targ v(sb1) val={0.9*vdd} rise=1 td=90n
.meas tran ef_sb1 trig v(sb1) val={0.9*vdd} fall=1 td=90n targ v(sb1) val={0.1*vdd} fall=1 td=90n
.meas tran er_t1 trig v(t1) val={0.1*vdd} rise=1 td=90n targ v(t1) val={0.9*vdd} rise=1 td=90n
.meas tran ef_t1 trig v(t1) val={0.9*vdd} fall=1 td=90n targ v(t1) val={0.1*vdd} fall=1 td=90n
.meas tran er_tb1 trig v(tb1) val={0.1*vdd} rise=1 td=90n targ v(tb1) val={0.9*vdd} rise=1 td=90n
.meas tran ef_tb1 trig v(tb1) val={0.9*vdd} fall=1 td=90n targ v(tb1) val={0.1*vdd} fall=1 td=90n
.meas tran g1_1 param='min(s_f1, sb_r1) - se_f1'
.meas tran g2_1 param='min(t_r1, tb_f1) - max(s_f1, sb_r1)'
.meas tran g3_1 param='se_r1 - max(t_f1, tb_r1)'
.meas tran g4_1 param='min(s_r1, sb_f1) - max(t_f1, tb_r1)'
.meas tran t_se_ns param='1e9*(se_f1 - tin_r)'
.meas tran gap_min_ns param='1e9*min(min(g1_1, g2_1), min(g3_1, g4_1))'
.meas tran edge_ns param='1e9*max(max(max(max(max(max(max(max(max(er_se1, er_s1), er_sb1), er_t1), er_tb1), ef_se1), ef_s1), ef_sb1), ef_t1), ef_tb1)'

* ---- copy k = 2.4 ----
.meas tran se_f24 when v(se24)={vdd/2} fall=1 td=90n
.meas tran s_f24  when v(s24)={vdd/2}  fall=1 td=90n
.meas tran sb_r24 when v(sb24)={vdd/2} rise=1 td=90n
.meas tran t_r24  when v(t24)={vdd/2}  rise=1 td=90n
.meas tran tb_f24 when v(tb24)={vdd/2} fall=1 td=90n
.meas tran t_f24  when v(t24)={vdd/2}  fall=1 td=190n
.meas tran tb_r24 when v(tb24)={vdd/2} rise=1 td=190n
.meas tran se_r24 when v(se24)={vdd/2} rise=1 td=190n
.meas tran s_r24  when v(s24)={vdd/2}  rise=1 td=190n
.meas tran sb_f24 when v(sb24)={vdd/2} fall=1 td=190n
.meas tran er_se24 trig v(se24) val={0.1*vdd} rise=1 td=90n targ v(se24) val={0.9*vdd} rise=1 td=90n
.meas tran ef_se24 trig v(se24) val={0.9*vdd} fall=1 td=90n targ v(se24) val={0.1*vdd} fall=1 td=90n
.meas tran er_s24 trig v(s24) val={0.1*vdd} rise=1 td=90n targ v(s24) val={0.9*vdd} rise=1 td=90n
.meas tran ef_s24 trig v(s24) val={0.9*vdd} fall=1 td=90n targ v(s24) val={0.1*vdd} fall=1 td=90n
.meas tran er_sb24 trig v(sb24) val={0.1*vdd} rise=1 td=90n targ v(sb24) val={0.9*vdd} rise=1 td=90n
.meas tran ef_sb24 trig v(sb24) val={0.9*vdd} fall=1 td=90n targ v(sb24) val={0.1*vdd} fall=1 td=90n
.meas tran er_t24 trig v(t24) val={0.1*vdd} rise=1 td=90n targ v(t24) val={0.9*vdd} rise=1 td=90n
.meas tran ef_t24 trig v(t24) val={0.9*vdd} fall=1 td=90n targ v(t24) val={0.1*vdd} fall=1 td=90n
.meas tran er_tb24 trig v(tb24) val={0.1*vdd} rise=1 td=90n targ v(tb24) val={0.9*vdd} rise=1 td=90n
.meas tran ef_tb24 trig v(tb24) val={0.9*vdd} fall=1 td=90n targ v(tb24) val={0.1*vdd} fall=1 td=90n
.meas tran g1_24 param='min(s_f24, sb_r24) - se_f24'
.meas tran g2_24 param='min(t_r24, tb_f24) - max(s_f24, sb_r24)'
.meas tran g3_24 param='se_r24 - max(t_f24, tb_r24)'
.meas tran g4_24 param='min(s_r24, sb_f24) - max(t_f24, tb_r24)'
.meas tran t_se_k24_ns param='1e9*(se_f24 - tin_r)'
.meas tran gap_min_k24_ns param='1e9*min(min(g1_24, g2_24), min(g3_24, g4_24))'
.meas tran edge_k24_ns param='1e9*max(max(max(max(max(max(max(max(max(er_se24, er_s24), er_sb24), er_t24), er_tb24), ef_se24), ef_s24), ef_sb24), ef_t24), ef_tb24)'

* ---- copy k = 4.77 ----
.meas tran se_f48 when v(se48)={vdd/2} fall=1 td=90n
.meas tran s_f48  when v(s48)={vdd/2}  fall=1 td=90n
.meas tran sb_r48 when v(sb48)={vdd/2} rise=1 td=90n
.meas tran t_r48  when v(t48)={vdd/2}  rise=1 td=90n
.meas tran tb_f48 when v(tb48)={vdd/2} fall=1 td=90n
.meas tran t_f48  when v(t48)={vdd/2}  fall=1 td=190n
.meas tran tb_r48 when v(tb48)={vdd/2} rise=1 td=190n
.meas tran se_r48 when v(se48)={vdd/2} rise=1 td=190n
.meas tran s_r48  when v(s48)={vdd/2}  rise=1 td=190n
.meas tran sb_f48 when v(sb48)={vdd/2} fall=1 td=190n
.meas tran er_se48 trig v(se48) val={0.1*vdd} rise=1 td=90n targ v(se48) val={0.9*vdd} rise=1 td=90n
.meas tran ef_se48 trig v(se48) val={0.9*vdd} fall=1 td=90n targ v(se48) val={0.1*vdd} fall=1 td=90n
.meas tran er_s48 trig v(s48) val={0.1*vdd} rise=1 td=90n targ v(s48) val={0.9*vdd} rise=1 td=90n
.meas tran ef_s48 trig v(s48) val={0.9*vdd} fall=1 td=90n targ v(s48) val={0.1*vdd} fall=1 td=90n
.meas tran er_sb48 trig v(sb48) val={0.1*vdd} rise=1 td=90n targ v(sb48) val={0.9*vdd} rise=1 td=90n
.meas tran ef_sb48 trig v(sb48) val={0.9*vdd} fall=1 td=90n targ v(sb48) val={0.1*vdd} fall=1 td=90n
.meas tran er_t48 trig v(t48) val={0.1*vdd} rise=1 td=90n targ v(t48) val={0.9*vdd} rise=1 td=90n
.meas tran ef_t48 trig v(t48) val={0.9*vdd} fall=1 td=90n targ v(t48) val={0.1*vdd} fall=1 td=90n
.meas tran er_tb48 trig v(tb48) val={0.1*vdd} rise=1 td=90n targ v(tb48) val={0.9*vdd} rise=1 td=90n
.meas tran ef_tb48 trig v(tb48) val={0.9*vdd} fall=1 td=90n targ v(tb48) val={0.1*vdd} fall=1 td=90n
.meas tran g1_48 param='min(s_f48, sb_r48) - se_f48'
.meas tran g2_48 param='min(t_r48, tb_f48) - max(s_f48, sb_r48)'
.meas tran g3_48 param='se_r48 - max(t_f48, tb_r48)'
.meas tran g4_48 param='min(s_r48, sb_f48) - max(t_f48, tb_r48)'
.meas tran t_se_k48_ns param='1e9*(se_f48 - tin_r)'
.meas tran gap_min_k48_ns param='1e9*min(min(g1_48, g2_48), min(g3_48, g4_48))'
.meas tran edge_k48_ns param='1e9*max(max(max(max(max(max(max(max(max(er_se48, er_s48), er_sb48), er_t48), er_tb48), ef_se48), ef_s48), ef_sb48), ef_t48), ef_tb48)'

.meas tran q_dd integ i(Vdd) from=50n to=300n
.meas tran power_uw param='-q_dd*vdd*2e6*1e6'
.meas tran t_se_skew_ps param='1e12*(se_f24 - se_f1)'
.meas tran t_se_skew48_ps param='1e12*(se_f48 - se_f1)'
.end
