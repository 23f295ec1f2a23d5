* Operating point of the macro that is an equilibrium, included by the benches that read one.
* Where Newton fails, ngspice falls back to a transient operating point that can stop before
* the nA-biased core has settled, which shows as a buffer that does not follow its tap.
* Such a point is solved again from where it stopped, at most four times in all; the bench
* reads const.op_follow and voids its figure when the last try is still off by 20 mV.
.control
* Newton's default tolerance leaves the ladder's taps up to 0.6 mV from the solution
option reltol=1e-6
setplot const
let op_tries = 0
let op_follow = 1
while op_follow > 0.02 & op_tries < 4
  op
  let const.op_follow = abs(v(vref) - v(xbg.vtap))
  let const.op_tries = const.op_tries + 1
end
echo "op_tries = $&const.op_tries"
.endc
