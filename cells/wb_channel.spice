* ============================================================================
* wb_channel.spice    channel top with the d_cosim sequencer
* ============================================================================
* The sequencer runs in Icarus through d_cosim and needs build/rtl/wb_seq.vvp
* (make rtl). signoff replaces $ROOT with the project root, because ngspice
* runs in its own folder and the path must be absolute.

.subckt wb_channel AVDD AVSS DVDD INP INN OUT VREF EN CLK RST_N READY GAIN1 GAIN0

* ----------------------------------------------------------------------------
* Analog level
* ----------------------------------------------------------------------------
Xanalog AVDD AVSS DVDD INP INN OUT VREF BIAS_EN_D CLAMP_D BIAS_OK_D GAIN_SEL1_D GAIN_SEL0_D
+       wb_analog

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* The first node of each list is the most significant bit of the vector
* ports of wb_seq_cosim. Event nodes carry a seq_ prefix because ngspice
* node names ignore case and CLK would otherwise be clk.
Ain  [%vd(CLK AVSS) %vd(RST_N AVSS) %vd(EN AVSS) %vd(BIAS_OK_D AVSS) %vd(GAIN1 AVSS)
+     %vd(GAIN0 AVSS)]
+    [seq_clk seq_rst_n seq_en seq_bias_ok seq_gain1 seq_gain0] wb_seq_in
Aseq [seq_clk seq_rst_n seq_en seq_bias_ok seq_gain1 seq_gain0]
+    [seq_bias_en seq_clamp seq_ready seq_gain_sel1 seq_gain_sel0] wb_seq_cosim
Aout [seq_bias_en seq_clamp seq_ready seq_gain_sel1 seq_gain_sel0]
+    [%vd(BIAS_EN_D AVSS) %vd(CLAMP_D AVSS) %vd(READY AVSS) %vd(GAIN_SEL1_D AVSS)
+     %vd(GAIN_SEL0_D AVSS)] wb_seq_out

* One threshold at vaon / 2 leaves no unknown band. Icarus would take an
* unknown CLK as a rising edge.
.model wb_seq_in    adc_bridge  in_low={vaon/2}  in_high={vaon/2}
+                               rise_delay=1e-12 fall_delay=1e-12
.model wb_seq_out   dac_bridge  out_low=0        out_high={vaon}  out_undef={vaon/2}
+                               t_rise=2e-9      t_fall=2e-9
.model wb_seq_cosim d_cosim     simulation="ivlng"
+                               sim_args=["$ROOT/build/rtl/wb_seq.vvp"]

.ends wb_channel
