* Controller in co-simulation
.subckt controller_cosim CLK RSTN SBB DET TQ TRIM EN_BIAS EN_DIV CLR SUSTAIN STATE0 STATE1 VDD VSS

* Sense the inputs at half the supply
Ain [CLK RSTN SBB DET TQ TRIM] [dclk drstn dsbb ddet dtq dtrim] ctl_in
.model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Run the compiled controller in Icarus
* The outputs come in the module's port order, state most significant bit
* first. The 300 ps output delay stands for the clock-to-output time of a
* kit flip-flop.
Actl [dclk drstn dsbb ddet dtq dtrim] [den_bias den_div dclr dsustain dstate1 dstate0] ctl_rtl
.model ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=300p

* Drive the pins through kit buffers
Aout [den_bias den_div dclr dsustain dstate0 dstate1] [aen_bias aen_div aclr asustain astate0 astate1] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Xbias aen_bias VSS VSS VDD VDD EN_BIAS sky130_fd_sc_hd__buf_2
Xdiv aen_div VSS VSS VDD VDD EN_DIV sky130_fd_sc_hd__buf_2
Xclr aclr VSS VSS VDD VDD CLR sky130_fd_sc_hd__buf_2
Xsustain asustain VSS VSS VDD VDD SUSTAIN sky130_fd_sc_hd__buf_2
Xstate0 astate0 VSS VSS VDD VDD STATE0 sky130_fd_sc_hd__buf_2
Xstate1 astate1 VSS VSS VDD VDD STATE1 sky130_fd_sc_hd__buf_2
.ends
