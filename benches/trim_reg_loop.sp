* Trim register in the loop, through d_cosim in Icarus

* The OTP model is programmed with this code, far from 32
.param code_loaded = 13
.param bit0 = {floor(code_loaded / 1) - 2 * floor(code_loaded / 2)}
.param bit1 = {floor(code_loaded / 2) - 2 * floor(code_loaded / 4)}
.param bit2 = {floor(code_loaded / 4) - 2 * floor(code_loaded / 8)}
.param bit3 = {floor(code_loaded / 8) - 2 * floor(code_loaded / 16)}
.param bit4 = {floor(code_loaded / 16) - 2 * floor(code_loaded / 32)}
.param bit5 = {floor(code_loaded / 32) - 2 * floor(code_loaded / 64)}

* flip-flop retention and working voltage of the register's supply
.param v_retention = 0.5
.param v_working = 1.0

* controller clock, 32.768 kHz
vclk clk_a 0 pulse(0 1 0 10n 10n {0.5 / 32768 - 10n} {1 / 32768})
aclk [clk_a] [clk] logic_in
.model logic_in adc_bridge(in_low=0.5 in_high=0.5)

* POR output as a logic level against VDD, at the load of one reset pin
cpor por_n 0 2f
bpor por_level 0 v = v(por_n) - 0.5 * v(vdd)
apor [por_level] [por_d] level_in
.model level_in adc_bridge(in_low=0 in_high=0)

* the register's own view of its supply
aret [vdd] [retained] retention_in
.model retention_in adc_bridge(in_low={v_retention} in_high={v_retention})
awork [vdd] [working] working_in
.model working_in adc_bridge(in_low={v_working} in_high={v_working})

* code programmed in the OTP model
vc5 c5_a 0 {bit5}
vc4 c4_a 0 {bit4}
vc3 c3_a 0 {bit3}
vc2 c2_a 0 {bit2}
vc1 c1_a 0 {bit1}
vc0 c0_a 0 {bit0}
acode [c5_a c4_a c3_a c2_a c1_a c0_a] [c5 c4 c3 c2 c1 c0] logic_in

* register, its OTP read path, its supply model and the OTP model
adut [clk por_d retained working c5 c4 c3 c2 c1 c0] [r5 r4 r3 r2 r1 r0 request load] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_reg_cosim.vvp"]
aout [r5 r4 r3 r2 r1 r0 request load] [r5_a r4_a r3_a r2_a r1_a r0_a request_a load_a] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* TRIM pins from the register's supply through 1 kOhm
* While the deck's vsel is at 0 the pins take the loaded code from sources.
bt0 ts0 0 v = v(vdd) * (v(sel) * v(r0_a) + (1 - v(sel)) * {bit0})
bt1 ts1 0 v = v(vdd) * (v(sel) * v(r1_a) + (1 - v(sel)) * {bit1})
bt2 ts2 0 v = v(vdd) * (v(sel) * v(r2_a) + (1 - v(sel)) * {bit2})
bt3 ts3 0 v = v(vdd) * (v(sel) * v(r3_a) + (1 - v(sel)) * {bit3})
bt4 ts4 0 v = v(vdd) * (v(sel) * v(r4_a) + (1 - v(sel)) * {bit4})
bt5 ts5 0 v = v(vdd) * (v(sel) * v(r5_a) + (1 - v(sel)) * {bit5})
rt0 ts0 t0 1k
rt1 ts1 t1 1k
rt2 ts2 t2 1k
rt3 ts3 t3 1k
rt4 ts4 t4 1k
rt5 ts5 t5 1k

* register output and loaded code as numbers
bcode code 0 v = v(r0_a) + 2 * v(r1_a) + 4 * v(r2_a) + 8 * v(r3_a) + 16 * v(r4_a) + 32 * v(r5_a)
vloaded loaded 0 {code_loaded}
