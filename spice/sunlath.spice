* ----------------------------------------------------------------------------
* sunlath.spice : Sunlath macro, analog core with its sequencer
* ----------------------------------------------------------------------------
* The sequencer is the synthesised gate netlist (build/sequencer.spice), and
* kit buffers take clk and pd in and drive its outputs into the analog core.

.subckt sunlath inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref pd clk vdd vss

* input buffers
xbufck clk_b clk vdd vss sg13g2_buf_1
xbufpd pd_b  pd  vdd vss sg13g2_buf_1

* wake-up sequencer and its drivers
xseq clk_b pd_b en_q wide_q vdd vss sequencer
xbufen en         en_q   vdd vss sg13g2_buf_4
xbufwd servo_wide wide_q vdd vss sg13g2_buf_4

* analog core
xcore inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref en servo_wide vdd vss core
.ends sunlath
