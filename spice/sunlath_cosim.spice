* ----------------------------------------------------------------------------
* sunlath_cosim.spice : Sunlath macro, sequencer gate netlist through d_cosim
* ----------------------------------------------------------------------------
* The sequencer's synthesised gate netlist runs in Icarus (build/sequencer.vvp)
* with the kit's cell models. The kit buffer on pd and the drivers of en and
* servo_wide stay transistors, as in the gate-level macro. clk is a digital
* node that goes straight into d_cosim, and each testbench drives it as it
* needs. ngspice restarts its code models for every analysis and Icarus can
* start only once in a process, so a deck with this macro must hold a single
* analysis. d_cosim's outputs are low at the operating point, so servo_wide
* starts low in power-down until the sequencer's reset reaches it early in the
* transient.

.subckt sunlath_cosim inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref pd clk vdd vss

* input buffer
xbufpd pd_b  pd  vdd vss sg13g2_buf_1

* bridges and sequencer
.model to_logic    adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+                  rise_delay=20p fall_delay=20p
.model to_analog   dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+                  t_rise=100p t_fall=100p
* ngspice lowercases the path in sim_args, so the testbench links
* build/sequencer.vvp into its run folder and the model takes it from there.
.model seq_verilog d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
+                  delay=100p

ain     [%vd(pd_b vss)] [pd_d] to_logic
aseq    [clk pd_d] [en_d wide_d] seq_verilog
aout    [en_d wide_d] [%vd(en_q vss) %vd(wide_q vss)] to_analog

* drivers
xbufen en         en_q   vdd vss sg13g2_buf_4
xbufwd servo_wide wide_q vdd vss sg13g2_buf_4

* analog core
xcore inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref en servo_wide vdd vss core
.ends sunlath_cosim
