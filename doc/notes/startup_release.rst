Start-up let go too early
=========================

The first start-up had a pull-up of two PMOS with their gates on VBG, a sense diode mirrored into the injector, and two kill NMOS in series with their gates on VBG. Swept against VBG it let go at 0.49 to 0.57 V at 1.6 V and 0.64 to 0.81 V at 1.95 V. Two causes showed up:

* Both kill devices switch on near one threshold, and their subthreshold current rises by ten times every 90 mV, so lengthening them from 4 to 16 um moved the release by only 30 mV.
* The sense diode clamps the detector node, and the pull-up current falls tenfold from its start as soon as VDD - VBG approaches |VT| of the pull-up, which happens near 0.5 V at 1.6 V.

The fix puts the kill NMOS on a diode-connected NMOS, so it needs one more VGS, and leaves the detector node at high impedance. An arm inverter then drives a sense driver whose L=30 PMOS stack limits the armed current, and a sense diode mirrors that current into the injector. The release is now 0.75 to 0.99 V at every corner, every crossing and both supply limits (startup_release, runs/crossings.txt), and the sense node sits at a few tens of nV once the core is up.

A weak clamp in parallel with the kill was tried to pull the sense node to ground. It dragged the release at 1.6 V back to 0.6 V, because the pull-up is nearly off there, so it was removed.
