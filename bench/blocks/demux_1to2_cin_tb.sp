* demux_1to2 input capacitance per side at 2.5 GHz, data and clock

* Run in a folder holding a corner header as header.spice and the kit
* .spiceinit: ngspice -b demux_1to2_cin_tb.sp. The p side of each input is
* driven with the n side held, at both static states and at the crossing of
* data and clock, and the largest value is printed.

.include header.spice
.include ../../spice/demux_1to2.sp

.param data_state=0 clock_state=0 freq=2.5g

vsupply vcc 0 dc {vdd}
vcmos vdd 0 dc {vdd_cmos}

* bias, one tail unit fed with 100 uA
iref vdd vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=1

* lower clock level, held at ac ground
vrefb vcc refb 0.15
xqref vcc refb refe 0 npn13G2 Nx=1
iref_e refe 0 1m
cref refe 0 1n

* static inputs, 200 mV per side, the p side carries the ac drive
vdp d_p vcc dc {-0.1 + 0.1*data_state} ac 1
vdn d_n vcc dc {-0.1 - 0.1*data_state}
vckp ck_p refe dc {0.1*clock_state} ac 1
vckn ck_n refe dc {-0.1*clock_state}

xdut d_p d_n ck_p ck_n qa_p qa_n qb_p qb_n vcc 0 vbn demux_1to2
xcwap qa_p 0 cparasitic c=10f
xcwan qa_n 0 cparasitic c=10f
xcwbp qb_p 0 cparasitic c=10f
xcwbn qb_n 0 cparasitic c=10f

.control
let cin_data = 0
let cin_clock = 0
foreach clock -1 0 1
  foreach data -1 0 1
    alterparam clock_state = $clock
    alterparam data_state = $data
    reset
    ac lin 1 2.5g 2.5g
    let cd = abs(imag(i(vdp)))/(2*pi*2.5e9)
    let cc = abs(imag(i(vckp)))/(2*pi*2.5e9)
    if cd > cin_data
      let cin_data = cd
    end
    if cc > cin_clock
      let cin_clock = cc
    end
    echo "# data state $data, clock state $clock: data $&cd F, clock $&cc F"
  end
end
let cin_data_ff = cin_data*1e15
let cin_clock_ff = cin_clock*1e15
echo demux_1to2_cin_data_ff = $&cin_data_ff
echo demux_1to2_cin_clock_ff = $&cin_clock_ff
.endc
.end
