TSPC divider with its clock buffer, ratios at 1 GHz and speed at 1.5 GHz
.param freq=1e9 per={1/freq} high={vdd-0.3} swing=0.5 tedge=80p

* SUPPLIES
vbuf vbuf 0 {vdd}
vdiv vdiv 0 {vdd}

* RING-LIKE CLOCK
* Ring outputs sit about 0.3 V below vdd at the top, and 0.5 V is the smallest swing
* expected. A cell has about 2 kohm of load resistance.
vsp sp 0 pulse({high-swing} {high} 0 {tedge} {tedge} {per/2-tedge} {per})
vsn sn 0 pulse({high} {high-swing} 0 {tedge} {tedge} {per/2-tedge} {per})
rsp sp inp 2k
rsn sn inn 2k
cip inp 0 20f $ ring cell output
cin inn 0 20f
xbuf vbuf 0 inp inn clk 0 lobrin_d2c

* CONTROLS
* Power-down for the first 10 cycles, then 6, 7 and 8 in turn.
vpd pds 0 pwl(0 {vdd} {10*per} {vdd} {10*per+100p} 0)
vd0 d0s 0 pwl(0 0 {78*per} 0 {78*per+100p} {vdd} {128*per} {vdd} {128*per+100p} 0)
vd1 d1s 0 pwl(0 0 {128*per} 0 {128*per+100p} {vdd})
rpd pds pd 1k
rd0 d0s div0 1k
rd1 d1s div1 1k

* DIVIDER AND LOAD
xdiv vdiv 0 clk div0 div1 fb pd lobrin_div
Cw1 clk 0 8f $ wire, estimate
cfb fb 0 20f $ PFD, logic and route

.tran {per/50} {184*per}

.control
set num_threads=1
option method=trap

* RATIOS AT 1 GHZ
* Each ratio is five output periods over the mean clk period of the same stretch.
run
let half = v(vdiv)[0]/2
let supply = v(vdiv)[0]
let period = 1e-9
let start6 = 40*period
let start7 = 84*period
let start8 = 134*period
meas tran t6a when v(fb)=$&half rise=1 td=$&start6 > /dev/null
meas tran t6b when v(fb)=$&half rise=6 td=$&start6 > /dev/null
meas tran c6a when v(clk)=$&half rise=1 td=$&start6 > /dev/null
meas tran c6b when v(clk)=$&half rise=31 td=$&start6 > /dev/null
meas tran t7a when v(fb)=$&half rise=1 td=$&start7 > /dev/null
meas tran t7b when v(fb)=$&half rise=6 td=$&start7 > /dev/null
meas tran c7a when v(clk)=$&half rise=1 td=$&start7 > /dev/null
meas tran c7b when v(clk)=$&half rise=36 td=$&start7 > /dev/null
meas tran t8a when v(fb)=$&half rise=1 td=$&start8 > /dev/null
meas tran t8b when v(fb)=$&half rise=6 td=$&start8 > /dev/null
meas tran c8a when v(clk)=$&half rise=1 td=$&start8 > /dev/null
meas tran c8b when v(clk)=$&half rise=41 td=$&start8 > /dev/null
let ratio6 = floor((t6b-t6a)/((c6b-c6a)/30)/5*100+0.5)/100
let ratio7 = floor((t7b-t7a)/((c7b-c7a)/35)/5*100+0.5)/100
let ratio8 = floor((t8b-t8a)/((c8b-c8a)/40)/5*100+0.5)/100
meas tran idiv avg i(vdiv) from=$&t8a to=$&t8b > /dev/null
let power_mw = -idiv*supply*1000
let pdend = 10*period
meas tran fbpd max v(fb) from=$&period to=$&pdend > /dev/null
let pd_hold = fbpd lt half
print ratio6 ratio7 ratio8 power_mw pd_hold

* SPEED AT 1.5 GHZ
* A divider that stops leaves the fast measures at the -1 set here, which gives max_ok = 0.
alterparam freq=1.5e9
reset
run
let half = v(vdiv)[0]/2
let period = 1e-9/1.5
let start6 = 40*period
let start7 = 84*period
let start8 = 134*period
let f6a = -1
let f6b = -1
let f7a = -1
let f7b = -1
let f8a = -1
let f8b = -1
meas tran f6a when v(fb)=$&half rise=1 td=$&start6 > /dev/null
meas tran f6b when v(fb)=$&half rise=6 td=$&start6 > /dev/null
meas tran f7a when v(fb)=$&half rise=1 td=$&start7 > /dev/null
meas tran f7b when v(fb)=$&half rise=6 td=$&start7 > /dev/null
meas tran f8a when v(fb)=$&half rise=1 td=$&start8 > /dev/null
meas tran f8b when v(fb)=$&half rise=6 td=$&start8 > /dev/null
let fast6 = (f6b-f6a)/period/5
let fast7 = (f7b-f7a)/period/5
let fast8 = (f8b-f8a)/period/5
let max_ok = (abs(fast6-6) lt 0.02) & (abs(fast7-7) lt 0.02) & (abs(fast8-8) lt 0.02)
print max_ok
.endc
.end
