* nclp_th22_1 balance: DATA and spacer delays at 10 fF
* ------------------------------------------------------------------
* th22_balance.spice    DATA against spacer delay of nclp_th22_1
* ------------------------------------------------------------------

.param half = {vdd/2}

* supplies and load
Vvdd  VDD 0 {vdd}
Vvss  VSS 0 0
Cload Y   0 10f

* inputs: 60 ps ramps, second input 500 ps after the first
* B last: DATA at 1.0 ns, spacer at 2.0 ns
* A last: DATA at 3.0 ns, spacer at 4.0 ns
Va A 0 PWL(0 {vdd}  0.50n {vdd} 0.56n 0      1.50n 0     1.56n {vdd}
+                   3.00n {vdd} 3.06n 0      4.00n 0     4.06n {vdd})
Vb B 0 PWL(0 {vdd}  1.00n {vdd} 1.06n 0      2.00n 0     2.06n {vdd}
+                   2.50n {vdd} 2.56n 0      3.50n 0     3.56n {vdd})

Xdut A B Y VDD VSS nclp_th22_1

* a fixed step bounds the run by count
.tran 1p 4.5n 0 1p

* delays, each edge the slower of A last and B last
.meas tran data_b   trig v(B) val=half fall=1 targ v(Y) val=half fall=1
.meas tran spacer_b trig v(B) val=half rise=1 targ v(Y) val=half rise=1
.meas tran data_a   trig v(A) val=half fall=2 targ v(Y) val=half fall=2
.meas tran spacer_a trig v(A) val=half rise=2 targ v(Y) val=half rise=2
.meas tran data_ps      param='max(data_a, data_b) * 1e12'
.meas tran spacer_ps    param='max(spacer_a, spacer_b) * 1e12'
.meas tran mismatch_pct param='abs(data_ps - spacer_ps) / min(data_ps, spacer_ps) * 100'

* output held while only the first input has moved
.meas tran hold_b_data   find v(Y) at=0.98n
.meas tran hold_b_spacer find v(Y) at=1.98n
.meas tran hold_a_data   find v(Y) at=2.98n
.meas tran hold_a_spacer find v(Y) at=3.98n

.control
set num_threads=1
.endc

.end
