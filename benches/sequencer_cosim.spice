* sequencer_cosim: rtl/sequencer.sv in Icarus, behind kit cells at every pin

.subckt sequencer_cosim clk rst_n shift sdi start hit sdo busy inject inject_b ptrim0 ptrim1 vddd vssd

* Input buffers
xin_clk   clk   vssd vssd vddd vddd clk_b   sky130_fd_sc_hd__buf_1 $ bridge load only
xin_rst   rst_n vssd vssd vddd vddd rst_b   sky130_fd_sc_hd__buf_1 $ bridge load only
xin_shift shift vssd vssd vddd vddd shift_b sky130_fd_sc_hd__buf_1 $ bridge load only
xin_sdi   sdi   vssd vssd vddd vddd sdi_b   sky130_fd_sc_hd__buf_1 $ bridge load only
xin_start start vssd vssd vddd vddd start_b sky130_fd_sc_hd__buf_1 $ bridge load only
xin_hit   hit   vssd vssd vddd vddd hit_b   sky130_fd_sc_hd__buf_1 $ bridge load only

* Input bridges, 0.3 and 0.7 vddd
* A single adc_bridge reports an unknown state between its two levels, and
* Icarus takes 0-x-1 on clk as two rising edges. Each input is therefore
* compared at each level on its own and an SR latch holds the last clean
* state, which gives a Schmitt input with no unknown state.
abridge_high [clk_b rst_b shift_b sdi_b start_b hit_b]
+ [clk_h rst_h shift_h sdi_h start_h hit_h] bridge_high
abridge_low  [clk_b rst_b shift_b sdi_b start_b hit_b]
+ [clk_l rst_l shift_l sdi_l start_l hit_l] bridge_low
.model bridge_high adc_bridge in_low={0.7*vddd} in_high={0.7*vddd} rise_delay=1e-12 fall_delay=1e-12
.model bridge_low  adc_bridge in_low={0.3*vddd} in_high={0.3*vddd} rise_delay=1e-12 fall_delay=1e-12

aenable enable tie_high
.model tie_high d_pullup

alatch_clk   clk_h   ~clk_l   enable null null clk_d   null schmitt
alatch_rst   rst_h   ~rst_l   enable null null rst_d   null schmitt
alatch_shift shift_h ~shift_l enable null null shift_d null schmitt
alatch_sdi   sdi_h   ~sdi_l   enable null null sdi_d   null schmitt
alatch_start start_h ~start_l enable null null start_d null schmitt
alatch_hit   hit_h   ~hit_l   enable null null hit_d   null schmitt
.model schmitt d_srlatch sr_delay=1e-12 enable_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12

* Sequencer
* The deck must define the model, because signoff expands $ROOT in the deck
* and not here:
* .model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
* d_cosim takes the module's ports in declared order and vectors MSB first.
* Icarus starts with every input already at 0, so a rst_n held low from time
* zero takes effect only at the first rising edge of clk. Keep clk running
* during reset.
asequencer [clk_d rst_d shift_d sdi_d start_d hit_d]
+ [sdo_d busy_d inject_d ptrim1_d ptrim0_d] sequencer_rtl

* Output bridges
abridge_out [sdo_d busy_d inject_d ptrim1_d ptrim0_d]
+ [sdo_a busy_a inject_a ptrim1_a ptrim0_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.2n t_fall=0.2n

* Output buffers
xout_sdo    sdo_a    vssd vssd vddd vddd sdo    sky130_fd_sc_hd__buf_1 $ a few fF of pin or gate
xout_busy   busy_a   vssd vssd vddd vddd busy   sky130_fd_sc_hd__buf_1 $ a few fF of pin or gate
xout_ptrim0 ptrim0_a vssd vssd vddd vddd ptrim0 sky130_fd_sc_hd__buf_1 $ a few fF of pin or gate
xout_ptrim1 ptrim1_a vssd vssd vddd vddd ptrim1 sky130_fd_sc_hd__buf_1 $ a few fF of pin or gate

* injection switch drive, cells/injection_driver.spice
xinj inject_a inject inject_b vddd vssd injection_driver

.ends sequencer_cosim
