* divider testbench: four copies forced into different power-up states

* clock from the buffer, 1 GHz through 50 ohm
vdd vdd 0 {vdd}
vck cksrc 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck cksrc ck 50

* copies started in states abcd 0000, 0110, 1011 and all nodes at mid-rail
xdiv0 ck ck250_0 ck62_0 vdd 0 divider
xdiv1 ck ck250_1 ck62_1 vdd 0 divider
xdiv2 ck ck250_2 ck62_2 vdd 0 divider
xdiv3 ck ck250_3 ck62_3 vdd 0 divider

.ic v(xdiv0.xa.m)=0 v(xdiv0.qa)=0 v(xdiv0.xb.m)=0 v(xdiv0.qb)=0 v(xdiv0.xc.m)=0 v(xdiv0.qc)=0 v(xdiv0.xd.m)=0 v(xdiv0.qd)=0
.ic v(xdiv1.xa.m)=0 v(xdiv1.qa)=0 v(xdiv1.xb.m)={vdd} v(xdiv1.qb)={vdd} v(xdiv1.xc.m)={vdd} v(xdiv1.qc)={vdd} v(xdiv1.xd.m)=0 v(xdiv1.qd)=0
.ic v(xdiv2.xa.m)={vdd} v(xdiv2.qa)={vdd} v(xdiv2.xb.m)=0 v(xdiv2.qb)=0 v(xdiv2.xc.m)={vdd} v(xdiv2.qc)={vdd} v(xdiv2.xd.m)={vdd} v(xdiv2.qd)={vdd}
.ic v(xdiv3.xa.m)={vdd/2} v(xdiv3.qa)={vdd/2} v(xdiv3.xb.m)={vdd/2} v(xdiv3.qb)={vdd/2} v(xdiv3.xc.m)={vdd/2} v(xdiv3.qc)={vdd/2} v(xdiv3.xd.m)={vdd/2} v(xdiv3.qd)={vdd/2}

* loads: four demux clock inputs and the RTL on ck250, the RTL on ck62
cd0 ck250_0 0 10f
cd1 ck250_1 0 10f
cd2 ck250_2 0 10f
cd3 ck250_3 0 10f
cw0 ck250_0 0 50f $ est. wire
cw1 ck250_1 0 50f $ est. wire
cw2 ck250_2 0 50f $ est. wire
cw3 ck250_3 0 50f $ est. wire
cr0 ck62_0 0 20f
cr1 ck62_1 0 20f
cr2 ck62_2 0 20f
cr3 ck62_3 0 20f
cv0 ck62_0 0 20f $ est. wire
cv1 ck62_1 0 20f $ est. wire
cv2 ck62_2 0 20f $ est. wire
cv3 ck62_3 0 20f $ est. wire

.tran 2p 84n

.control
set num_threads=1
run
let vh = v(vdd)[0] / 2
let failed = 0

* every copy: periods after 20 ns of settling, high times, and the lag of ck62 behind ck250
foreach k 0 1 2 3
  let t250a = -1
  let t250b = -1
  let t250f = -1
  let t62a = -1
  let t62b = -1
  let t62f = -1
  meas tran t250a when v(ck250_$k)=$&vh rise=1 td=20n
  meas tran t250b when v(ck250_$k)=$&vh rise=13 td=20n
  meas tran t250f when v(ck250_$k)=$&vh fall=1 td=$&t250a
  meas tran t62a when v(ck62_$k)=$&vh rise=1 td=20n
  meas tran t62b when v(ck62_$k)=$&vh rise=4 td=20n
  meas tran t62f when v(ck62_$k)=$&vh fall=1 td=$&t62a
  let tsearch = t62a - 1n
  let t250r = -1
  meas tran t250r when v(ck250_$k)=$&vh rise=1 td=$&tsearch
  if t250a lt 0 or t250b lt 0 or t250f lt 0 or t62a lt 0 or t62b lt 0 or t62f lt 0 or t250r lt 0
    echo "ERROR: divider copy $k does not toggle"
    let failed = 1
  else
    let p250 = (t250b - t250a) / 12 * 1e12
    let p62 = (t62b - t62a) / 3 * 1e12
    let d250 = (t250f - t250a) * 1e12 / p250 * 100
    let d62 = (t62f - t62a) * 1e12 / p62 * 100
    let lag = (t62a - t250r) * 1e12
    echo "ck250_period_ps = $&p250"
    echo "ck62_period_ps = $&p62"
    echo "duty250_pct = $&d250"
    echo "duty62_pct = $&d62"
    echo "ck62_lag_ps = $&lag"
  end
end

* supply current of one copy, over four ck62 periods
meas tran isupply avg i(vdd) from=20n to=84n
let current = -isupply / 4 * 1e6
echo "current_ua = $&current"

if failed gt 0
  quit 1
end
.endc
.end
