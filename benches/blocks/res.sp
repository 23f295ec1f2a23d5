* Core resistors at their working voltages

* top held at VBG, R2a and R1 each carry a branch current to ground
* The current sources leave every node open to noise, so v(ra) is the noise of
* R2a, v(rb) that of R2b and v(rc, rb) that of R1.
vtop top 0 dc 1.23 ac 1
ira ra 0 dc 100n
irc rc 0 dc 100n
xres top ra rb rc 0 bg_res
