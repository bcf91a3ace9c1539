* Wake-up sequencer, co-simulated
* The RTL beside the core: bridges and d_cosim only. Its outputs enter the core's logic buffers.
.subckt seq clk en bit rst_in valid_in dout_in

* Bridge the inputs at half the logic rail
abridge_in [clk en bit] [clk_digital en_digital bit_digital] seq_input
.model seq_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10

* Run the compiled rtl/seq.sv
* The path must start with $ROOT: signoff substitutes it in included files too, and links the file into the run folder,
* because ngspice lowers the case of sim_args.
acosim [clk_digital en_digital bit_digital] [rst_digital valid_digital dout_digital] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=1e-10

* Bridge the outputs onto the logic rail
abridge_out [rst_digital valid_digital dout_digital] [rst_in valid_in dout_in] seq_output
.model seq_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1e-9 t_fall=1e-9

.ends seq
