* ----------------------------------------------------------------------------
* sunlath_cosim.spice : Sunlath macro, sequencer through d_cosim
* ----------------------------------------------------------------------------
* The sequencer runs in Icarus (build/sequencer.vvp) behind XSPICE bridges,
* and the kit buffers drive the analog core as in the gate-level macro.
* d_cosim holds its outputs low at the operating point, where pd is high, so
* servo_wide is held high from pd until 10 ns into the transient. ngspice
* restarts its code models for every analysis and Icarus can start only once
* in a process, so a deck with this macro must hold a single analysis.

.subckt sunlath_cosim inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref pd clk vdd vss

* bridges and sequencer
.model to_logic    adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+                  rise_delay=20p fall_delay=20p
.model to_analog   dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+                  t_rise=100p t_fall=100p
.model gate_and    d_and rise_delay=10p fall_delay=10p
.model gate_or     d_or  rise_delay=10p fall_delay=10p
.model seq_verilog d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+                  delay=100p

vhold   hold vss pwl(0 {vdd} 10n {vdd} 10.1n 0)
ain     [%vd(clk vss) %vd(pd vss) %vd(hold vss)] [clk_d pd_d hold_d] to_logic
aseq    [clk_d pd_d] [en_d wide_d] seq_verilog
awdhold [hold_d pd_d]      wide_hold  gate_and
awd     [wide_d wide_hold] wide_level gate_or
aout    [en_d wide_level]  [%vd(en_q vss) %vd(wide_q vss)] to_analog

* drivers
xbufen en         en_q   vdd vss sg13g2_buf_4
xbufwd servo_wide wide_q vdd vss sg13g2_buf_4

* analog core
xcore inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref en servo_wide vdd vss core
.ends sunlath_cosim
