Lobrin filtered rail, response from vdd to vdd_inj

* SUPPLY WITH 20 MHZ TONE
Vdd vdd 0 dc {vdd} ac 1 sin({vdd} 10m 20meg)

* RAIL AND LOAD
* The kit resistor stands in for refbuf, delay and pulse generator, about 0.35 mA at tt
Xrail vdd 0 vdd_inj lobrin_rail
Xload vdd_inj load 0 sky130_fd_pr__res_high_po w=0.69 l=9.2
Vload load 0 0

.control
set num_threads=1
option method=trap

* DC DROP
* Quoted at the budgeted 0.35 mA from the measured rail resistance, since the resistor load moves with the corner
op
let load_ma = i(vload) * 1e3
let rail_ohm = (v(vdd) - v(vdd_inj)) / i(vload)
let drop_mv = 0.35e-3 * rail_ohm * 1e3
echo "load_ma = $&load_ma"
echo "rail_ohm = $&rail_ohm"
echo "drop_mv = $&drop_mv"

* SMALL-SIGNAL RESPONSE
ac dec 40 1k 1g
let gain_db = vdb(vdd_inj) - vdb(vdd_inj)[0]
meas ac corner_hz when gain_db=-3 > /dev/null
meas ac gain_20mhz_db find vdb(vdd_inj) at=20meg > /dev/null
let corner_mhz = corner_hz / 1e6
let atten_20mhz_db = -gain_20mhz_db
echo "corner_mhz = $&corner_mhz"
echo "atten_20mhz_db = $&atten_20mhz_db"

* RIPPLE THAT PASSES
* 20 mV pp at 20 MHz on vdd, measured after the rail has settled
tran 1n 1.6u 0 1n
let window = time ge 1.2u
let ripple_pp_mv = (vecmax(v(vdd_inj) * window) - vecmin(v(vdd_inj) * window + 10 * (1 - window))) * 1e3
echo "ripple_pp_mv = $&ripple_pp_mv"
.endc
.end
