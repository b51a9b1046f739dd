coqdiv8 modulus toggled every output cycle, 1.0 GHz at 600 mVpp
.param fin=1g vpk=0.3
* 100 input periods: three output periods settle and seven are measured.
.param periods=12.5
.param step_cap=40p step_share=0.04
.include $ROOT/bench/chain.inc

* MC FROM A FLIP-FLOP ON DIV_OUT
* A toggle flop clocked by DIV_OUT changes MC once per output cycle, so the
* macro takes a new modulus at every rise of the output and the periods must
* alternate between 8 and 9 input periods. Its clock pin is a second load on
* DIV_OUT beside the fixture's flip-flop.
xtoggle div_out mcn 0 0 vddl vddl mc mcn sky130_fd_sc_hd__dfxbp_1
.include $ROOT/bench/pd_low.inc

* OUTPUT PERIODS IN INPUT PERIODS
.param tsettle='26/fin'
.meas tran r1 when v(div_out)='0.9*vdd' rise=1 td=tsettle
.meas tran r2 when v(div_out)='0.9*vdd' rise=2 td=tsettle
.meas tran r3 when v(div_out)='0.9*vdd' rise=3 td=tsettle
.meas tran r4 when v(div_out)='0.9*vdd' rise=4 td=tsettle
.meas tran r5 when v(div_out)='0.9*vdd' rise=5 td=tsettle
.meas tran r6 when v(div_out)='0.9*vdd' rise=6 td=tsettle
.meas tran r7 when v(div_out)='0.9*vdd' rise=7 td=tsettle
.meas tran r8 when v(div_out)='0.9*vdd' rise=8 td=tsettle
.meas tran p1 param='(r2-r1)*fin'
.meas tran p2 param='(r3-r2)*fin'
.meas tran p3 param='(r4-r3)*fin'
.meas tran p4 param='(r5-r4)*fin'
.meas tran p5 param='(r6-r5)*fin'
.meas tran p6 param='(r7-r6)*fin'
.meas tran p7 param='(r8-r7)*fin'
.meas tran period_min param='min(min(min(p1,p2),min(p3,p4)),min(min(p5,p6),p7))'
.meas tran period_max param='max(max(max(p1,p2),max(p3,p4)),max(max(p5,p6),p7))'

* MISSES
* A period counts as a miss when it is not within 0.05 of 8 or 9, or when it
* falls in the same class as the period before it.
.param tol=0.05
.meas tran off param='(abs(p1-8) < tol || abs(p1-9) < tol ? 0 : 1)+(abs(p2-8) < tol || abs(p2-9) < tol ? 0 : 1)+(abs(p3-8) < tol || abs(p3-9) < tol ? 0 : 1)+(abs(p4-8) < tol || abs(p4-9) < tol ? 0 : 1)+(abs(p5-8) < tol || abs(p5-9) < tol ? 0 : 1)+(abs(p6-8) < tol || abs(p6-9) < tol ? 0 : 1)+(abs(p7-8) < tol || abs(p7-9) < tol ? 0 : 1)'
.meas tran repeats param='(abs(p2-p1) > 0.5 ? 0 : 1)+(abs(p3-p2) > 0.5 ? 0 : 1)+(abs(p4-p3) > 0.5 ? 0 : 1)+(abs(p5-p4) > 0.5 ? 0 : 1)+(abs(p6-p5) > 0.5 ? 0 : 1)+(abs(p7-p6) > 0.5 ? 0 : 1)'
.meas tran misses param='off+repeats'
.end
