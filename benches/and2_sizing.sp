birail__and2_1 seed sizing bench, corner ${CORNER}

* Models and cell
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ${SECTION}
.include "${NETLIST}"

.param vdd=${VDD}
.temp ${TEMP}
.options method=gear reltol=1e-4

* Cell and loads
Xand2 a a_n b b_n clk 0 0 vpwr vpwr y y_n birail__and2_1
Cy y 0 4f
Cy_n y_n 0 4f
Vvpwr vpwr 0 {vdd}

* Clock
* CLK high evaluates. Its rising edge starts at 2.5 ns + 5 ns k in cycle k.
Vclk clk 0 PULSE(0 {vdd} 2.5n 60p 60p 2.44n 5n)

* Inputs
* Cycle k carries (A,B) = 11, 00, 01, 10 for k mod 4 = 0, 1, 2, 3. Each rail
* rises 1.0 ns after the precharge edge before cycle k and returns to zero
* 0.3 ns after the precharge edge that ends it. Cycle 0 only sets the state
* and is not measured. A and A_N are high in two cycles of every four with a
* return to zero between them, so each is a series pair of pulse trains.
Va_first a a_second PULSE(0 {vdd} 1n 60p 60p 4.24n 20n)
Va_second a_second 0 PULSE(0 {vdd} 16n 60p 60p 4.24n 20n)
Va_n_first a_n a_n_second PULSE(0 {vdd} 6n 60p 60p 4.24n 20n)
Va_n_second a_n_second 0 PULSE(0 {vdd} 11n 60p 60p 4.24n 20n)
Vb b 0 PULSE(0 {vdd} 1n 60p 60p 4.24n 10n)
Vb_n b_n 0 PULSE(0 {vdd} 6n 60p 60p 4.24n 10n)

.save v(clk) v(y) v(y_n) i(vvpwr)
.tran 5p 45.7n 0 5p

* CLK to rising output delay
.meas tran delay_1 TRIG v(clk) VAL='vdd/2' RISE=2 TARG v(y_n) VAL='vdd/2' TD=7.5n RISE=1
.meas tran delay_2 TRIG v(clk) VAL='vdd/2' RISE=3 TARG v(y_n) VAL='vdd/2' TD=12.5n RISE=1
.meas tran delay_3 TRIG v(clk) VAL='vdd/2' RISE=4 TARG v(y_n) VAL='vdd/2' TD=17.5n RISE=1
.meas tran delay_4 TRIG v(clk) VAL='vdd/2' RISE=5 TARG v(y) VAL='vdd/2' TD=22.5n RISE=1
.meas tran delay_5 TRIG v(clk) VAL='vdd/2' RISE=6 TARG v(y_n) VAL='vdd/2' TD=27.5n RISE=1
.meas tran delay_6 TRIG v(clk) VAL='vdd/2' RISE=7 TARG v(y_n) VAL='vdd/2' TD=32.5n RISE=1
.meas tran delay_7 TRIG v(clk) VAL='vdd/2' RISE=8 TARG v(y_n) VAL='vdd/2' TD=37.5n RISE=1
.meas tran delay_8 TRIG v(clk) VAL='vdd/2' RISE=9 TARG v(y) VAL='vdd/2' TD=42.5n RISE=1

* Output peaks during evaluation
.meas tran y_peak_1 MAX v(y) FROM=7.5n TO=10n
.meas tran y_n_peak_1 MAX v(y_n) FROM=7.5n TO=10n
.meas tran y_peak_2 MAX v(y) FROM=12.5n TO=15n
.meas tran y_n_peak_2 MAX v(y_n) FROM=12.5n TO=15n
.meas tran y_peak_3 MAX v(y) FROM=17.5n TO=20n
.meas tran y_n_peak_3 MAX v(y_n) FROM=17.5n TO=20n
.meas tran y_peak_4 MAX v(y) FROM=22.5n TO=25n
.meas tran y_n_peak_4 MAX v(y_n) FROM=22.5n TO=25n
.meas tran y_peak_5 MAX v(y) FROM=27.5n TO=30n
.meas tran y_n_peak_5 MAX v(y_n) FROM=27.5n TO=30n
.meas tran y_peak_6 MAX v(y) FROM=32.5n TO=35n
.meas tran y_n_peak_6 MAX v(y_n) FROM=32.5n TO=35n
.meas tran y_peak_7 MAX v(y) FROM=37.5n TO=40n
.meas tran y_n_peak_7 MAX v(y_n) FROM=37.5n TO=40n
.meas tran y_peak_8 MAX v(y) FROM=42.5n TO=45n
.meas tran y_n_peak_8 MAX v(y_n) FROM=42.5n TO=45n

* Energy from VPWR per cycle
* Each window runs from 0.65 ns after one precharge edge to 0.65 ns after the
* next, so it opens and closes with every input at zero and the coupling
* charge of the inputs cancels.
.meas tran energy_1 INTEG par('-vdd*i(vvpwr)') FROM=5.65n TO=10.65n
.meas tran energy_2 INTEG par('-vdd*i(vvpwr)') FROM=10.65n TO=15.65n
.meas tran energy_3 INTEG par('-vdd*i(vvpwr)') FROM=15.65n TO=20.65n
.meas tran energy_4 INTEG par('-vdd*i(vvpwr)') FROM=20.65n TO=25.65n
.meas tran energy_5 INTEG par('-vdd*i(vvpwr)') FROM=25.65n TO=30.65n
.meas tran energy_6 INTEG par('-vdd*i(vvpwr)') FROM=30.65n TO=35.65n
.meas tran energy_7 INTEG par('-vdd*i(vvpwr)') FROM=35.65n TO=40.65n
.meas tran energy_8 INTEG par('-vdd*i(vvpwr)') FROM=40.65n TO=45.65n

.control
set num_threads=1
.endc

.end
