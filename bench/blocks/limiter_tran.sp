* limiter transient testbench: PRBS7 at 9.953 Gb/s into the termination stand-in
* Run from a folder holding the kit's .spiceinit and a corner header copied to header.spice:
*   ngspice -b <repository>/bench/blocks/limiter_tran.sp
* The deck calls limiter_eye.py beside it for the swing and eye figures.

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

* PRBS7 (x^7 + x^6 + 1, seed all ones), 147 bits, linear 43.75 ps ramps (35 ps 10-90)
vdata data 0 pwl(
+ 0.00p 1 681.43p 1 725.18p -1 1284.26p -1 1328.01p 1 1384.74p 1 1428.49p -1 1887.10p -1 1930.85p
+ 1 2088.04p 1 2131.79p -1 2489.93p -1 2533.68p 1 2590.40p 1 2634.15p -1 2690.87p -1 2734.62p 1
+ 2791.35p 1 2835.10p -1 3092.76p -1 3136.51p 1 3494.65p 1 3538.40p -1 3695.60p -1 3739.35p 1
+ 3796.07p 1 3839.82p -1 4097.49p -1 4141.24p 1 4197.96p 1 4241.71p -1 4298.43p -1 4342.18p 1
+ 4499.37p 1 4543.12p -1 4700.32p -1 4744.07p 1 5001.74p 1 5045.49p -1 5102.21p -1 5145.96p 1
+ 5202.68p 1 5246.43p -1 5303.15p -1 5346.90p 1 5403.62p 1 5447.37p -1 5604.57p -1 5648.32p 1
+ 6106.93p 1 6150.68p -1 6207.40p -1 6251.15p 1 6307.87p 1 6351.62p -1 6709.76p -1 6753.51p 1
+ 7011.18p 1 7054.93p -1 7312.60p -1 7356.35p 1 7413.07p 1 7456.82p -1 7614.01p -1 7657.76p 1
+ 7714.49p 1 7758.24p -1 7915.43p -1 7959.18p 1 8116.37p 1 8160.12p -1 8216.85p -1 8260.60p 1
+ 8417.79p 1 8461.54p -1 8518.26p -1 8562.01p 1 8618.74p 1 8662.49p -1 8719.21p -1 8762.96p 1
+ 8920.15p 1 8963.90p -1 9020.62p -1 9064.37p 1 9422.51p 1 9466.26p -1 9522.99p -1 9566.74p 1
+ 9723.93p 1 9767.68p -1 10025.35p -1 10069.10p 1 10226.29p 1 10270.04p -1 10326.76p -1 10370.51p
+ 1 10427.24p 1 10470.99p -1 10628.18p -1 10671.93p 1 10728.65p 1 10772.40p -1 10829.12p -1
+ 10872.87p 1 11130.54p 1 11174.29p -1 11231.01p -1 11274.76p 1 11532.43p 1 11576.18p -1 11733.37p
+ -1 11777.12p 1 11934.32p 1 11978.07p -1 12135.26p -1 12179.01p 1 12235.74p 1 12279.49p -1
+ 12336.21p -1 12379.96p 1 12436.68p 1 12480.43p -1 12537.15p -1 12580.90p 1 12637.62p 1 12681.37p
+ -1 12738.10p -1 12781.85p 1 13441.40p 1 13485.15p -1 14044.24p -1 14087.99p 1 14144.71p 1
+ 14188.46p -1 14647.07p -1 14690.82p 1)

* source, 400 mVppd EMF and 50 ohm per side, pads near vcc - 0.05 V
vcommon common 0 {vdd-0.1}
esource_p source_p common data 0 0.1
esource_n source_n common data 0 -0.1
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* termination stand-in
xr_termination_p vcc in_p 0 rppd w=8u l=1.27u
xr_termination_n vcc in_n 0 rppd w=8u l=1.27u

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
set filetype=binary

* full source swing, 200 mVppd at the pads
tran 0.5p 14.7n
echo
write limiter_tran_full.raw v(out_p) v(out_n) v(xlimiter.middle_p) v(xlimiter.middle_n)
shell python3 $inputdir/limiter_eye.py limiter_tran_full.raw --prefix out
shell python3 $inputdir/limiter_eye.py limiter_tran_full.raw --positive xlimiter.middle_p --negative xlimiter.middle_n --prefix middle

* half the source swing, 100 mVppd at the pads, to show that small bits are regenerated
alter esource_p gain=0.05
alter esource_n gain=-0.05
tran 0.5p 14.7n
echo
write limiter_tran_small.raw v(out_p) v(out_n)
shell python3 $inputdir/limiter_eye.py limiter_tran_small.raw --prefix small_out
.endc
.end
