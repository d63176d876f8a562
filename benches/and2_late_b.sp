birail__and2_1 with A_N ahead of a late B, corner ${CORNER}

* Models and cell
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ${SECTION}
.include "${NETLIST}"

.param vdd=${VDD}
.temp ${TEMP}
.options method=gear reltol=1e-4

Xand2 a a_n b b_n clk 0 0 vpwr vpwr y y_n birail__and2_1
Cy y 0 4f
Cy_n y_n 0 4f
Vvpwr vpwr 0 {vdd}

* Clock
* CLK rises at 2.5 ns and 7.5 ns.
Vclk clk 0 PULSE(0 {vdd} 2.5n 60p 60p 2.44n 5n)

* Inputs
* (A,B) = 01 in both cycles. A_N rises 0.2 ns after CLK; B follows it by
* 0.3 ns in the first cycle and by 0.8 ns in the second.
Va a 0 0
Vb_n b_n 0 0
Va_n a_n 0 PWL(0 0 2.7n 0 2.76n {vdd} 5.3n {vdd} 5.36n 0 7.7n 0 7.76n {vdd} 10.3n {vdd} 10.36n 0)
Vb b 0 PWL(0 0 3.0n 0 3.06n {vdd} 5.3n {vdd} 5.36n 0 8.5n 0 8.56n {vdd} 10.3n {vdd} 10.36n 0)

.save v(clk) v(y) v(y_n) v(a_n) v(b)
.tran 5p 10.5n 0 5p

.meas tran a_n_1 WHEN v(a_n)='vdd/2' RISE=1
.meas tran b_1 WHEN v(b)='vdd/2' RISE=1
.meas tran y_n_1 WHEN v(y_n)='vdd/2' RISE=1
.meas tran a_n_2 WHEN v(a_n)='vdd/2' RISE=2
.meas tran b_2 WHEN v(b)='vdd/2' RISE=2
.meas tran y_n_2 WHEN v(y_n)='vdd/2' RISE=2
.meas tran y_peak MAX v(y) FROM=2.5n TO=10.5n

.control
set num_threads=1
.endc

.end
