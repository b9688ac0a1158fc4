Clock buffers on a ring-like source, duty cycle, delay, supply sensitivity and power
.param freq=1e9 per={1/freq} dv=0 high={vdd+dv-0.3} swing=0.5 tedge=100p

* SUPPLIES
* The clk_out copy has its own source so that its power can be read apart.
vclk vclk 0 {vdd+dv}
vbuf vbuf 0 {vdd+dv}
vlogic vlogic 0 {vdd+dv}

* RING-LIKE SOURCE
* Ring outputs sit about 0.3 V below vdd at the top, and 0.5 V is the smallest swing
* expected. A cell has about 2 kohm of load resistance.
vsp sp 0 pulse({high-swing} {high} 0 {tedge} {tedge} {per/2-tedge} {per})
vsn sn 0 pulse({high} {high-swing} 0 {tedge} {tedge} {per/2-tedge} {per})
rsp sp inp 2k
rsn sn inn 2k
cip inp 0 20f $ ring cell output
cin inn 0 20f

* CLOCK OUTPUT BUFFER
xclk vclk 0 inp inn clk_out 0 lobrin_d2c
cload clk_out 0 100f

* DIVIDER BUFFER AND DIVIDER
xbuf vbuf 0 inp inn clk 0 lobrin_d2c
xdiv vlogic 0 clk 0 vlogic fb 0 lobrin_div
Cw1 clk 0 8f $ wire, estimate
cfb fb 0 20f $ PFD, logic and route

.tran {per/200} {42*per}

.control
set num_threads=1
option method=trap

* 1 GHZ
run
let half = v(vclk)[0]/2
let supply = v(vclk)[0]
let period = 1e-9
let start = 30*period
let stop = 40*period
let diff = v(inp) - v(inn)
meas tran rise1 when v(clk_out)=$&half rise=1 td=$&start > /dev/null
meas tran fall1 when v(clk_out)=$&half fall=1 td=$&rise1 > /dev/null
meas tran rise2 when v(clk_out)=$&half rise=1 td=$&fall1 > /dev/null
meas tran cross1 when diff=0 rise=1 td=$&start > /dev/null
meas tran out1 when v(clk_out)=$&half rise=1 td=$&cross1 > /dev/null
meas tran brise when v(clk)=$&half rise=1 td=$&start > /dev/null
meas tran bfall when v(clk)=$&half fall=1 td=$&brise > /dev/null
meas tran bnext when v(clk)=$&half rise=1 td=$&bfall > /dev/null
meas tran iclk avg i(vclk) from=$&start to=$&stop > /dev/null
let duty_pct = (fall1 - rise1)/(rise2 - rise1)*100
let duty_div_pct = (bfall - brise)/(bnext - brise)*100
let delay_ps = (out1 - cross1)*1e12
let power_mw = -iclk*supply*1000
print duty_pct duty_div_pct delay_ps power_mw
set delay_base = "$&delay_ps"

* SUPPLY SENSITIVITY
* Supply and ring levels move up together by 10 mV, as they do in the loop.
alterparam dv=0.01
reset
run
let half = v(vclk)[0]/2
let start = 30e-9
let diff = v(inp) - v(inn)
meas tran cross2 when diff=0 rise=1 td=$&start > /dev/null
meas tran out2 when v(clk_out)=$&half rise=1 td=$&cross2 > /dev/null
let delay_ps_per_mv = abs((out2 - cross2)*1e12 - $delay_base)/10
print delay_ps_per_mv

* 750 MHZ
alterparam dv=0
alterparam freq=750e6
reset
run
let half = v(vclk)[0]/2
let period = 1e-9/0.75
let start = 30*period
meas tran rise3 when v(clk_out)=$&half rise=1 td=$&start > /dev/null
meas tran fall3 when v(clk_out)=$&half fall=1 td=$&rise3 > /dev/null
meas tran rise4 when v(clk_out)=$&half rise=1 td=$&fall3 > /dev/null
let duty750_pct = (fall3 - rise3)/(rise4 - rise3)*100
print duty750_pct
.endc
.end
