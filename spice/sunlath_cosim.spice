* ----------------------------------------------------------------------------
* sunlath_cosim.spice : Sunlath macro, sequencer through d_cosim
* ----------------------------------------------------------------------------
* The sequencer runs in Verilator (build/sequencer.so) behind XSPICE bridges,
* and the kit buffers drive the analog core as in the gate-level macro.
* d_cosim holds its outputs low in an operating point and in .ac, so there,
* and for the first 10 ns of a transient, the buffer inputs follow pd: power
* down with the servo wide, or awake with the servo narrow.

.subckt sunlath_cosim inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref pd clk vdd vss

* bridges and sequencer
.model to_logic    adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+                  rise_delay=20p fall_delay=20p
.model to_analog   dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+                  t_rise=100p t_fall=100p
.model gate_and    d_and rise_delay=10p fall_delay=10p
.model gate_or     d_or  rise_delay=10p fall_delay=10p
.model seq_verilog d_cosim simulation="$ROOT/build/sequencer.so" delay=100p

vhold hold vss pwl(0 {vdd} 10n {vdd} 10.1n 0)
ain   [%vd(clk vss) %vd(pd vss) %vd(hold vss)] [clk_d pd_d hold_d] to_logic
aseq  [clk_d pd_d] [en_d wide_d] seq_verilog

* levels held from pd at the operating point
aenhold [hold_d ~pd_d] en_hold   gate_and
awdhold [hold_d pd_d]  wide_hold gate_and
aen     [en_d en_hold]     en_level   gate_or
awd     [wide_d wide_hold] wide_level gate_or
aout    [en_level wide_level] [%vd(en_q vss) %vd(wide_q vss)] to_analog

* drivers
xbufen en         en_q   vdd vss sg13g2_buf_4
xbufwd servo_wide wide_q vdd vss sg13g2_buf_4

* analog core
xcore inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref en servo_wide vdd vss core
.ends sunlath_cosim
