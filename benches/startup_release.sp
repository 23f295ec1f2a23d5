startup_release: start-up swept against VBG at both supply limits, and the core's branch current

* open core, for the branch current where VA = VB
vtop top 0 1.2
xres top ra b c 0 bg_res
vbranch ra a 0
xpnp a c 0 0 bg_pnp_array

* start-up alone on the op-amp's pbias diode, 4 units, its real load, and fed by
* the power-on reset's PTAT copy, with o1 held in the zero state
.param vsupply=1.6
vsweep vdds 0 {vsupply}
vbgs vbgs 0 dc 0 pwl(0 0 10u 0 10.01u 1.2)
xd1 pbs pbs vdds vdds sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xd2 pbs pbs vdds vdds sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xd3 pbs pbs vdds vdds sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xd4 pbs pbs vdds vdds sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
vinj pbs injected 0
vo1s o1s 0 0
xpors vdds pors ptatp ptats_kill 0 0 bg_por
vcopy ptatp ptats 0
xstart vdds vbgs injected o1s ptats ptats_kill vdds ens_on ens_off 0 0 bg_startup

* add a test current beside the injection copy, for the kill's capacity
iextra 0 ptats 0

.control

* branch current of the core at its working point
dc vtop 1.1 1.35 0.002
meas dc branch find i(vbranch) when v(a)=v(b)
let branch_value = branch * 1e9
set branch_na = "$&branch_value"
echo "branch_na = $branch_na"
set core_ok = 0
if branch_value > 10
  set core_ok = 1
end

set low_v = 10
set high_v = -10
set inject_na = 1e9
set ratio_min = 1e9
set ratio_max = -1e9
set kill_ratio_min = 1e9
set kill_response_us = -1
foreach supply 1.6 1.95
  alterparam vsupply = $supply
  reset
  dc vbgs 0 1.3 0.005

  * current the output mirror would push into VBG, four times the injector's
  let into_vbg = 4 * i(vinj)
  let start_na = into_vbg[0] * 1e9
  let ratio = start_na / $branch_na

  * release where the push has fallen to a tenth of its start
  let release_v = 0
  let index = length(into_vbg) - 1
  while index > 0
    if into_vbg[index] < into_vbg[0] / 10
      let release_v = v(vbgs)[index]
    end
    let index = index - 1
  end
  if start_na < 10
    echo "startup_release: no push at VBG 0, the start-up never fires"
    let release_v = 0
  end
  echo "startup_release: $supply V, $&start_na nA into VBG at VBG 0 ($&ratio branch currents), released at $&release_v V"
  if release_v < $low_v
    set low_v = "$&release_v"
  end
  if release_v > $high_v
    set high_v = "$&release_v"
  end
  if start_na < $inject_na
    set inject_na = "$&start_na"
  end
  if ratio < $ratio_min
    set ratio_min = "$&ratio"
  end
  if ratio > $ratio_max
    set ratio_max = "$&ratio"
  end

  * read the kill's capacity, the copy plus the test current that lifts the sense node to 0.1 V with VBG up
  alter vbgs dc = 1.2
  dc iextra 0 60n 1n
  let sense = v(xstart.sense)
  let copy = i(vcopy)
  let kill_ratio = 0
  let index = 0
  let count = length(sense)
  while index < count
    if sense[index] > 0.1
      if copy[index] > 0
        let kill_ratio = (copy[index] + index * 1n) / copy[index]
      end
      let index = count
    end
    let index = index + 1
  end
  if kill_ratio = 0
    echo "startup_release: the sense node never reaches 0.1 V in the sweep, the kill's ratio is not read"
  end
  alter vbgs dc = 0
  echo "startup_release: $supply V, kill holds $&kill_ratio times the injection copy"
  if kill_ratio < $kill_ratio_min
    set kill_ratio_min = "$&kill_ratio"
  end

  * time the kill, VBG stepped from 0 to 1.2 V at 10 us with the sense node armed
  tran 0.2u 50u 0 0.2u
  let sense = v(xstart.sense)
  let response = 40
  if sense[0] > 0.2
    let index = 0
    let count = length(sense)
    while index < count
      if time[index] > 10u
        if sense[index] < 0.1
          let response = (time[index] - 10u) * 1e6
          let index = count
        end
      end
      let index = index + 1
    end
  else
    echo "startup_release: the sense node is not armed before the step"
  end
  echo "startup_release: $supply V, sense node below 0.1 V $&response us after VBG steps to 1.2 V"
  if response > $kill_response_us
    set kill_response_us = "$&response"
  end
end
if $core_ok = 0
  echo "startup_release: the open core gives no working point, the branch current is not read"
  set ratio_min = 0
  set ratio_max = 1e9
end
echo "release_low_v = $low_v"
echo "release_high_v = $high_v"
echo "inject_na = $inject_na"
echo "ratio_min = $ratio_min"
echo "ratio_max = $ratio_max"
echo "kill_ratio_min = $kill_ratio_min"
echo "kill_response_us = $kill_response_us"
.endc
.end
