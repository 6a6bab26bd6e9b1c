* cruisefilter with cf_seq co-simulated from its RTL (build/cosim, make cosim)
* Needs spice/cf_filter.spice. The ports are those of cruisefilter.

.subckt cruisefilter_cosim vdd vss inp inn outp outn iref en clk trim0 trim1 trim2 bw order ready
xfilter vdd vss inp inn outp outn iref enable cmrst code0 code1 code2 bw_held order_held cf_filter

* logic
* In a d_cosim vector the first node is the highest bit, so these lists
* follow benches/logic/cf_seq_cosim.v from its top bit down.
aseqin [clk en trim2 trim1 trim0 bw order] [dclk den dtrim2 dtrim1 dtrim0 dbw dorder] seq_in
aseq [dclk den dtrim2 dtrim1 dtrim0 dbw dorder]
+ [denable dcmrst dready dcode2 dcode1 dcode0 dbw_held dorder_held] seq_rtl
aseqout [denable dcmrst dready dcode2 dcode1 dcode0 dbw_held dorder_held]
+ [enable_out cmrst_out ready_out code2_out code1_out code0_out bw_held_out order_held_out] seq_out

* One threshold, because a bridge with in_low below in_high passes an unknown
* on every clock edge and the kit's flop primitives then stay unknown. The
* delays stand for a few kit cells' delays at tt.
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model seq_rtl d_cosim simulation="$ROOT/build/cosim/cf_seq_cosim.so" delay=100p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output stages
* A bridge output is an ideal source, and an ideal edge on enable stopped the
* wake at fast with 'timestep too small' as the bias released. 2 kohm stands
* for a small kit cell's output resistance.
renable enable_out enable 2k
rcmrst cmrst_out cmrst 2k
rready ready_out ready 2k
rcode0 code0_out code0 2k
rcode1 code1_out code1 2k
rcode2 code2_out code2 2k
rbw bw_held_out bw_held 2k
rorder order_held_out order_held 2k

* estimated wire loads
cwen enable vss 15f
cwrst cmrst vss 15f
cwc0 code0 vss 15f
cwc1 code1 vss 15f
cwc2 code2 vss 15f
cwbw bw_held vss 15f
cword order_held vss 15f
.ends cruisefilter_cosim

* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device
* is in it, which made the cross-check wake 1.6 times slower. The bridges
* drive through 2 kohm with 100 ps edges, so we keep the default of every
* other bench. The cross-check gave the same edges within 0.03 ns and the
* same outputs within 0.02 points with either value.
.control
set xtrtol=7
.endc
