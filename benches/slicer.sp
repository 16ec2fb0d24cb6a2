* Tristeq slicer testbench: trim search with inputs shorted, then residual offset by bisection

.param vcm_in=1.25 vdiff=0 vsquare=0 vslope=0
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=0

* supplies
vdd_slicer vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* clock through a real edge
* The inverter drives clk high at 0.5, 1.5 and 2.5 ns.
vclock clock_source 0 pulse({vdd} 0 0.475n 50p 50p 450p 1n)
rclock clock_source clock_in 50
xclock_p clk clock_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclock_n clk clock_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* inputs from the vga output impedance
vtoggle toggle 0 pulse(-1 1 0.2n 20p 20p 980p 2n)
bin_p source_p 0 v={vcm_in + vdiff/2 + vsquare*v(toggle)/2 + vslope*time}
bin_n source_n 0 v={vcm_in - vdiff/2 - vsquare*v(toggle)/2 + vslope*time}
rsource_p source_p in_p 200
rsource_n source_n in_n 200

* threshold pair at zero, both gates on the lane's vcm
vthreshold vcm_ref 0 {0.69*vdd}
rthreshold_p vcm_ref thr_p 100
rthreshold_n vcm_ref thr_n 100

* trim code
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim3 trim3 0 {trim3*vdd}
vtrim4 trim4 0 {trim4*vdd}
vtrim5 trim5 0 {trim5*vdd}

xdut in_p in_n thr_p thr_n clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd 0 slicer

* demux flop input as load
xload_q_p load_q q vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xload_q_n load_q q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cload_q q 0 3f $ est. wire to the demux
cload_qb qb 0 3f $ est. wire, qb unused

.tran 10p 3.5n

.control
set num_threads=1

* search state
* Phase 1 bisects the offset at code 0, phase 2 searches the code with the inputs shorted,
* and phase 3 bisects the offset left at that code.
let phase = 1
let code = 32
let trial = 32
let sar_bit = 5
let steps = 0
let low = -0.15
let high = 0.15
let untrimmed = 0
let untrimmed_valid = 0
let trimmed = 0
let trimmed_valid = 0
let mid = 0
let u = 32
let one = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0

while phase lt 4
  if phase eq 1
    let mid = (low + high)/2
    let u = 32
  end
  if phase eq 2
    let mid = 0
    let u = trial
  end
  if phase eq 3
    let mid = (low + high)/2
    let u = code
  end

  * offset binary u to two's complement bits
  let bit0 = u - 2*floor(u/2)
  let bit1 = floor(u/2) - 2*floor(u/4)
  let bit2 = floor(u/4) - 2*floor(u/8)
  let bit3 = floor(u/8) - 2*floor(u/16)
  let bit4 = floor(u/16) - 2*floor(u/32)
  let bit5 = 1 - floor(u/32)
  alterparam trim0 = $&bit0
  alterparam trim1 = $&bit1
  alterparam trim2 = $&bit2
  alterparam trim3 = $&bit3
  alterparam trim4 = $&bit4
  alterparam trim5 = $&bit5
  alterparam vdiff = $&mid
  reset
  run

  * third decision, read at the end of the following precharge
  let held = v(q) - v(qb)
  let one = held[length(held) - 1] gt 0
  destroy all

  * bookkeeping of the three phases
  if phase eq 1
    if one
      let high = mid
    else
      let low = mid
    end
    let steps = steps + 1
    if steps eq 11
      let untrimmed = (low + high)/2
      let untrimmed_valid = (low gt -0.149) and (high lt 0.149)
      let phase = 2
      let code = 0
      let trial = 32
    end
  else
    if phase eq 2
      if one eq 0
        let code = trial
      end
      let sar_bit = sar_bit - 1
      if sar_bit lt 0
        let phase = 3
        let steps = 0
        let low = -0.08
        let high = 0.08
      else
        let trial = code + 2^sar_bit
      end
    else
      if one
        let high = mid
      else
        let low = mid
      end
      let steps = steps + 1
      if steps eq 11
        let trimmed = (low + high)/2
        let trimmed_valid = (low gt -0.0799) and (high lt 0.0799)
        let phase = 4
      end
    end
  end
end

* figures
let trim_code = code - 32
echo "trim_code = $&trim_code"
if untrimmed_valid
  let untrimmed_mv = abs(untrimmed)*1000
  let untrimmed_signed_mv = untrimmed*1000
  echo "untrimmed_offset_mv = $&untrimmed_mv"
  echo "untrimmed_signed_mv = $&untrimmed_signed_mv"
else
  echo "untrimmed offset outside the 150 mV search range"
end
if trimmed_valid
  let trimmed_mv = abs(trimmed)*1000
  echo "trimmed_offset_mv = $&trimmed_mv"
else
  echo "trimmed offset outside the 80 mV search range"
end
.endc

.end
