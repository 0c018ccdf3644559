* nclp_th22_1 energy: internal energy of the A-last edges at 2507.4 ps and 23.4 fF
* ------------------------------------------------------------------
* th22_energy.spice    Supply energy of the A arcs of nclp_th22_1
* ------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/nclp_th22_1.spice
.temp 25

.param vdd    = 1.2
.param cl     = 23.4f
.param ramp   = {2.5074n / 0.6}
.param window = 6.99n

* supplies and load
Vvdd  VDD 0 {vdd}
Vvss  VSS 0 0
Cload Y   0 {cl}

* one wavefront from a settled spacer, B first and A last, events 7 ns apart
* B falls 1 ns, A falls 8 ns (DATA), B rises 15 ns, A rises 22 ns (spacer)
* ramps of 20%-80% slew / 0.6 from rail to rail
Va A 0 PWL(0 {vdd}  8n {vdd}  {8n + ramp} 0  22n 0  {22n + ramp} {vdd})
Vb B 0 PWL(0 {vdd}  1n {vdd}  {1n + ramp} 0  15n 0  {15n + ramp} {vdd})

Xdut A B Y VDD VSS nclp_th22_1

* a fixed step bounds the run by count
.tran 1p 29n 0 1p

* supply charge over each A edge, until 10 ps before the next event
.meas tran q_fall  integ i(Vvdd) from=8n to={8n + window}
.meas tran q_rise  integ i(Vvdd) from=22n to={22n + window}
.meas tran i_fall  find  i(Vvdd) at={8n + window}
.meas tran i_rise  find  i(Vvdd) at={22n + window}

* Vvdd's current is negative while it supplies the cell.
* The supply charges the load on a rising Y, so C*VDD^2 is taken off.
.meas tran energy_fall_fj param='-vdd * (q_fall - i_fall * window) * 1e15'
.meas tran energy_rise_fj param='(-vdd * (q_rise - i_rise * window) - cl * vdd * vdd) * 1e15'

* output settled at the end of each window
.meas tran y_data   find v(Y) at={8n + window}
.meas tran y_spacer find v(Y) at={22n + window}

.control
set num_threads=1
.endc

.end
