startup_release: start-up swept against VBG at both supply limits
.param vsupply=1.6
vsup vdd 0 {vsupply}
vbg vbg 0 0

* pbias diode of the op-amp, 4 units, the start-up's real load
xd1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xd2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xd3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xd4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
vinj pbias injected 0
xstart vdd vbg injected 0 0 bg_startup

.control
set low_v = 10
set high_v = -10
set inject_na = 1e9
foreach supply 1.6 1.95
  alterparam vsupply = $supply
  reset
  dc vbg 0 1.3 0.005

  * current the output mirror would push into VBG, four times the injector's
  let into_vbg = 4 * i(vinj)
  let start_na = into_vbg[0] * 1e9

  * release where the push has fallen to a tenth of its start
  let release_v = 0
  let index = length(into_vbg) - 1
  while index > 0
    if into_vbg[index] < into_vbg[0] / 10
      let release_v = v(vbg)[index]
    end
    let index = index - 1
  end
  if start_na < 10
    echo "startup_release: no push at VBG 0, the start-up never fires"
    let release_v = 0
  end
  echo "startup_release: $supply V, $&start_na nA into VBG at VBG 0, released at $&release_v V"
  if release_v < $low_v
    set low_v = "$&release_v"
  end
  if release_v > $high_v
    set high_v = "$&release_v"
  end
  if start_na < $inject_na
    set inject_na = "$&start_na"
  end
end
echo "release_low_v = $low_v"
echo "release_high_v = $high_v"
echo "inject_na = $inject_na"
.endc
.end
