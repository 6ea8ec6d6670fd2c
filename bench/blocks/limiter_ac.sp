* limiter AC testbench: gain and bandwidth of each stage and of the limiter
* Run from a folder holding the kit's .spiceinit and a corner header copied to header.spice:
*   ngspice -b <repository>/bench/blocks/limiter_ac.sp

.include header.spice
.include ../../spice/limiter_stage.sp
.include ../../spice/limiter.sp

* supplies and bias
vsupply supply 0 {vdd}
rpackage supply package 0.5
lpackage package vcc 1n
xc_decoupling vcc 0 cap_cmim w=100u l=100u m=7
iref vcc vbn 100u
xm_reference vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* source, 50 ohm per side, common mode so the pads sit near vcc - 0.05 V
vsource_p source_p 0 dc {vdd-0.1} ac 0.5
vsource_n source_n 0 dc {vdd-0.1} ac 0.5 180
rsource_p source_p pad_p 50
rsource_n source_n pad_n 50

* termination stand-in
xr_termination_p vcc pad_p 0 rppd w=8u l=1.27u
xr_termination_n vcc pad_n 0 rppd w=8u l=1.27u

* input current sense
vsense_p pad_p in_p 0
vsense_n pad_n in_n 0

vsense_limiter vcc vcc_limiter 0
xlimiter in_p in_n out_p out_n vcc_limiter 0 vbn limiter

* load: four sampler data pairs (11 fF each, plus a 20 um stub) and 150 um of wire per side
xcw_out_p out_p 0 cparasitic c=30f
xcw_out_n out_n 0 cparasitic c=30f
xq_sampler1_p sampler_col1_n out_p sampler_emit1 0 npn13G2 Nx=1
xq_sampler1_n sampler_col1_p out_n sampler_emit1 0 npn13G2 Nx=1
xr_sampler1_p vcc sampler_col1_p 0 rppd w=4u l=1.3u
xr_sampler1_n vcc sampler_col1_n 0 rppd w=4u l=1.3u
xr_sampler1 sampler_emit1 0 0 rppd w=2u l=5.4u
xcw_sampler1_p out_p 0 cparasitic c=4f
xcw_sampler1_n out_n 0 cparasitic c=4f
xq_sampler2_p sampler_col2_n out_p sampler_emit2 0 npn13G2 Nx=1
xq_sampler2_n sampler_col2_p out_n sampler_emit2 0 npn13G2 Nx=1
xr_sampler2_p vcc sampler_col2_p 0 rppd w=4u l=1.3u
xr_sampler2_n vcc sampler_col2_n 0 rppd w=4u l=1.3u
xr_sampler2 sampler_emit2 0 0 rppd w=2u l=5.4u
xcw_sampler2_p out_p 0 cparasitic c=4f
xcw_sampler2_n out_n 0 cparasitic c=4f
xq_sampler3_p sampler_col3_n out_p sampler_emit3 0 npn13G2 Nx=1
xq_sampler3_n sampler_col3_p out_n sampler_emit3 0 npn13G2 Nx=1
xr_sampler3_p vcc sampler_col3_p 0 rppd w=4u l=1.3u
xr_sampler3_n vcc sampler_col3_n 0 rppd w=4u l=1.3u
xr_sampler3 sampler_emit3 0 0 rppd w=2u l=5.4u
xcw_sampler3_p out_p 0 cparasitic c=4f
xcw_sampler3_n out_n 0 cparasitic c=4f
xq_sampler4_p sampler_col4_n out_p sampler_emit4 0 npn13G2 Nx=1
xq_sampler4_n sampler_col4_p out_n sampler_emit4 0 npn13G2 Nx=1
xr_sampler4_p vcc sampler_col4_p 0 rppd w=4u l=1.3u
xr_sampler4_n vcc sampler_col4_n 0 rppd w=4u l=1.3u
xr_sampler4 sampler_emit4 0 0 rppd w=2u l=5.4u
xcw_sampler4_p out_p 0 cparasitic c=4f
xcw_sampler4_n out_n 0 cparasitic c=4f

.control
op
let supply_ma = i(vsense_limiter)*1e3
let input_cm_v = v(in_p)
let middle_cm_v = v(xlimiter.middle_p)
let output_cm_v = v(out_p)
let output_cm_below_vcc_v = v(vcc_limiter) - v(out_p)
echo "supply_ma = $&supply_ma"
echo "input_cm_v = $&input_cm_v"
echo "middle_cm_v = $&middle_cm_v"
echo "output_cm_v = $&output_cm_v"
echo "output_cm_below_vcc_v = $&output_cm_below_vcc_v"
ac dec 50 10meg 200g
let input = v(in_p) - v(in_n)
let middle = v(xlimiter.middle_p) - v(xlimiter.middle_n)
let output = v(out_p) - v(out_n)
let stage1 = db(middle/input)
let stage2 = db(output/middle)
let total = db(output/input)
meas ac stage1_gain_db find stage1 at=100meg
meas ac stage2_gain_db find stage2 at=100meg
meas ac limiter_gain_db find total at=100meg
let stage1_corner = stage1_gain_db - 3
let stage2_corner = stage2_gain_db - 3
let total_corner = limiter_gain_db - 3
meas ac stage1_bw when stage1=stage1_corner fall=last
meas ac stage2_bw when stage2=stage2_corner fall=last
meas ac limiter_bw when total=total_corner fall=last
let admittance = i(vsense_p)/v(in_p)
let cin = imag(admittance)/(2*pi*frequency)
meas ac cin_5g find cin at=5g
let stage1_bw_ghz = stage1_bw/1e9
let stage2_bw_ghz = stage2_bw/1e9
let limiter_bw_ghz = limiter_bw/1e9
let input_cap_ff = cin_5g*1e15
echo "stage1_gain_db = $&stage1_gain_db"
echo "stage1_bw_ghz = $&stage1_bw_ghz"
echo "stage2_gain_db = $&stage2_gain_db"
echo "stage2_bw_ghz = $&stage2_bw_ghz"
echo "limiter_gain_db = $&limiter_gain_db"
echo "limiter_bw_ghz = $&limiter_bw_ghz"
echo "input_cap_ff = $&input_cap_ff"
.endc
.end
