* Tristeq slicer testbench: trim search with inputs shorted, then residual offset by bisection

.param vcm_in=1.25 vsquare=0 vslope=0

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
vdiff diff 0 0
bin_p source_p 0 v={vcm_in} + v(diff)/2 + {vsquare}*v(toggle)/2 + {vslope}*time
bin_n source_n 0 v={vcm_in} - v(diff)/2 - {vsquare}*v(toggle)/2 + {vslope}*time
rsource_p source_p in_p 200
rsource_n source_n in_n 200

* threshold pair at zero, both gates on the lane's vcm
vthreshold vcm_ref 0 {0.69*vdd}
rthreshold_p vcm_ref thr_p 100
rthreshold_n vcm_ref thr_n 100

* trim code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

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
* Phase 1 searches the code with the inputs shorted, one trial a bit from the top, and phase 2
* bisects the offset left at that code. Phase 2 starts at +-20 mV, so after 9 steps it ends
* on the same 0.078 mV grid as a search from +-80 mV in 11 steps would; a residual outside
* that window prints no figure. Code and input are stepped with alter on their sources, because
* alterparam needs a reset that expands the whole deck again, which cost more than the trials.
let supply = @vdd_slicer[dc]
let level = 0
let phase = 1
let code = 0
let trial = 32
let sar_bit = 5
let steps = 0
let low = -0.02
let high = 0.02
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

while phase lt 3
  if phase eq 1
    let mid = 0
    let u = trial
  else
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
  let level = bit0*supply
  alter vtrim0 dc = $&level
  let level = bit1*supply
  alter vtrim1 dc = $&level
  let level = bit2*supply
  alter vtrim2 dc = $&level
  let level = bit3*supply
  alter vtrim3 dc = $&level
  let level = bit4*supply
  alter vtrim4 dc = $&level
  let level = bit5*supply
  alter vtrim5 dc = $&level
  alter vdiff dc = $&mid
  run

  * third decision, read at the end of the following precharge
  let held = v(q) - v(qb)
  let one = held[length(held) - 1] gt 0
  destroy all

  * bookkeeping of the two phases
  if phase eq 1
    if one eq 0
      let code = trial
    end
    let sar_bit = sar_bit - 1
    if sar_bit lt 0
      let phase = 2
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
    if steps eq 9
      let trimmed = (low + high)/2
      let trimmed_valid = (low gt -0.0199) and (high lt 0.0199)
      let phase = 3
    end
  end
end

* figures
let trim_code = code - 32
echo "trim_code = $&trim_code"
if trimmed_valid
  let trimmed_mv = abs(trimmed)*1000
  echo "trimmed_offset_mv = $&trimmed_mv"
else
  echo "trimmed offset outside the 20 mV search range"
end
.endc

.end
