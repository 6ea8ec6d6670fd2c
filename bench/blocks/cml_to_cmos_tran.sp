* cml_to_cmos transient bench, 1010 then PRBS7 at 1.244 Gb/s
* Run from a folder that holds .spiceinit and header.spice (a copy of one corner header):
*   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b $ROOT/bench/blocks/cml_to_cmos_tran.sp

.include header.spice
.include ../../spice/cml_to_cmos.sp
.include ../../spice/demux_1to8.sp
.include ../loads.sp
.param cmoff=0.2 emf_mv=400

* rails and bias; the reference and the load draw from their own sources
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_cmos}
vref rail_ref 0 {vdd_cmos}
iref rail_ref vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=1u

* upper-level CML source, 50 ohm a side
vcm source_cm 0 {vdd-cmoff}
epos emf_p source_cm pattern 0 {emf_mv/4000}
eneg emf_n source_cm pattern 0 {-emf_mv/4000}
rsp emf_p in_p 50
rsn emf_n in_n 50
xwp in_p 0 cparasitic c=10f
xwn in_n 0 cparasitic c=10f
vsense_p in_p pin_p 0
vsense_n in_n pin_n 0

* 16 bits of 1010, then one PRBS7 period (x^7 + x^6 + 1, seed all ones)
* with 100 ps linear edges; the pattern runs between -1 and +1
vpattern pattern 0 dc 0 ac 1 pwl(
+ 0.0p 1 753.9p 1 853.9p -1 1557.7p -1 1657.7p 1 2361.6p 1 2461.6p -1 3165.4p -1
+ 3265.4p 1 3969.3p 1 4069.3p -1 4773.2p -1 4873.2p 1 5577.0p 1 5677.0p -1 6380.9p -1
+ 6480.9p 1 7184.7p 1 7284.7p -1 7988.6p -1 8088.6p 1 8792.4p 1 8892.4p -1 9596.3p -1
+ 9696.3p 1 10400.2p 1 10500.2p -1 11204.0p -1 11304.0p 1 12007.9p 1 12107.9p -1 12811.7p -1
+ 12911.7p 1 18438.7p 1 18538.7p -1 23261.9p -1 23361.9p 1 24065.8p 1 24165.8p -1 28085.0p -1
+ 28185.0p 1 29692.8p 1 29792.8p -1 32908.2p -1 33008.2p 1 33712.1p 1 33812.1p -1 34515.9p -1
+ 34615.9p 1 35319.8p 1 35419.8p -1 37731.4p -1 37831.4p 1 40946.8p 1 41046.8p -1 42554.5p -1
+ 42654.5p 1 43358.4p 1 43458.4p -1 45769.9p -1 45869.9p 1 46573.8p 1 46673.8p -1 47377.7p -1
+ 47477.7p 1 48985.4p 1 49085.4p -1 50593.1p -1 50693.1p 1 53004.7p 1 53104.7p -1 53808.5p -1
+ 53908.5p 1 54612.4p 1 54712.4p -1 55416.2p -1 55516.2p 1 56220.1p 1 56320.1p -1 57827.8p -1
+ 57927.8p 1 61847.1p 1 61947.1p -1 62651.0p -1 62751.0p 1 63454.8p 1 63554.8p -1 66670.3p -1
+ 66770.3p 1 69081.8p 1 69181.8p -1 71493.4p -1 71593.4p 1 72297.3p 1 72397.3p -1 73905.0p -1
+ 74005.0p 1 74708.8p 1 74808.8p -1 76316.6p -1 76416.6p 1 77924.3p 1 78024.3p -1 78728.1p -1
+ 78828.1p 1 80335.9p 1 80435.9p -1 81139.7p -1 81239.7p 1 81943.6p 1 82043.6p -1 82747.4p -1
+ 82847.4p 1 84355.1p 1 84455.1p -1 85159.0p -1 85259.0p 1 88374.4p 1 88474.4p -1 89178.3p -1
+ 89278.3p 1 90786.0p 1 90886.0p -1 93197.6p -1 93297.6p 1 94805.3p 1 94905.3p -1 95609.2p -1
+ 95709.2p 1 96413.0p 1 96513.0p -1 98020.7p -1 98120.7p 1 98824.6p 1 98924.6p -1 99628.5p -1
+ 99728.5p 1 102040.0p 1 102140.0p -1 102843.9p -1 102943.9p 1 105255.5p 1 105355.5p -1 106863.2p -1
+ 106963.2p 1 108470.9p 1 108570.9p -1 110078.6p -1 110178.6p 1 110882.5p 1 110982.5p -1 111686.3p -1
+ 111786.3p 1 112490.2p 1 112590.2p -1 113294.1p -1 113394.1p 1 114097.9p 1 114197.9p -1
+ )

xdut pin_p pin_n out vcc vdd 0 vbn cml_to_cmos

* demux_1to8 data input and 100 um of wire, the input on its own rail so
* that the block's supply current is its own
xwo out 0 cparasitic c=20f
vload rail_load 0 {vdd_cmos}
xload out rail_load 0 demux_input_load

.control
let bit = 1/1.244e9
let pattern_end = 16*bit - bit/2

foreach emf 400 200
  alterparam emf_mv = $emf
  reset
  tran 5p 115n

  let vdiff = v(pin_p) - v(pin_n)
  let half = v(vdd)[0]/2
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]

  * walk the 79 input crossings (15 in the 1010 pattern, 64 in PRBS7)
  * and find the output crossing after each; meas prints go to /dev/null
  * so that only figures reach the log
  let k = 1
  let errors = 0
  let rise_n = 0
  let rise_delay = 0
  let rise_time = 0
  let fall_n = 0
  let fall_delay = 0
  let fall_time = 0
  let prbs_n = 0
  let prbs_sum = 0
  let prbs_min = 1
  let prbs_max = 0
  while k <= 79
    let tin = -1
    meas tran tin when vdiff=0 cross=$&k > /dev/null
    if tin < 0
      let errors = errors + 1
    else
      let tlook = tin + 40p
      meas tran vafter find vdiff at=$&tlook > /dev/null
      let tout = -1
      meas tran tout when v(out)=$&half td=$&tin cross=1 > /dev/null
      let tcheck = tout + 100p
      let vcheck = -1
      meas tran vcheck find v(out) at=$&tcheck > /dev/null
      let delay = tout - tin
      if (tout < 0) | (delay > bit) | ((vafter > 0) & (vcheck < half)) | ((vafter < 0) & (vcheck > half))
        let errors = errors + 1
      else
        if tin < pattern_end
          if k > 2
            let t20 = -1
            let t80 = -1
            if vafter > 0
              meas tran t20 when v(out)=$&low td=$&tin rise=1 > /dev/null
              meas tran t80 when v(out)=$&high td=$&tin rise=1 > /dev/null
              let rise_n = rise_n + 1
              let rise_delay = rise_delay + delay
              let rise_time = rise_time + t80 - t20
            else
              meas tran t80 when v(out)=$&high td=$&tin fall=1 > /dev/null
              meas tran t20 when v(out)=$&low td=$&tin fall=1 > /dev/null
              let fall_n = fall_n + 1
              let fall_delay = fall_delay + delay
              let fall_time = fall_time + t20 - t80
            end
            if (t20 < 0) | (t80 < 0)
              let errors = errors + 1
            end
          end
        else
          let prbs_n = prbs_n + 1
          let prbs_sum = prbs_sum + delay
          if delay < prbs_min
            let prbs_min = delay
          end
          if delay > prbs_max
            let prbs_max = delay
          end
        end
      end
    end
    let k = k + 1
  end

  let drise = 1e12*rise_delay/rise_n
  let dfall = 1e12*fall_delay/fall_n
  let trise = 1e12*rise_time/rise_n
  let tfall = 1e12*fall_time/fall_n
  let dcd = dfall - drise
  let duty = 50*(1e12*bit + dcd)/(1e12*bit)
  let pmean = 1e12*prbs_sum/prbs_n
  let pmin = 1e12*prbs_min
  let pmax = 1e12*prbs_max
  let ppp = pmax - pmin
  meas tran icc avg i(vcc) from=2n to=115n > /dev/null
  meas tran idd avg i(vdd) from=2n to=115n > /dev/null
  let icc_ua = -1e6*icc
  let idd_ua = -1e6*idd
  echo "edge_errors_$emf{}mv = $&errors"
  echo "delay_rise_ps_$emf{}mv = $&drise"
  echo "delay_fall_ps_$emf{}mv = $&dfall"
  echo "rise_ps_$emf{}mv = $&trise"
  echo "fall_ps_$emf{}mv = $&tfall"
  echo "dcd_ps_$emf{}mv = $&dcd"
  echo "duty_cycle_pct_$emf{}mv = $&duty"
  echo "prbs_delay_mean_ps_$emf{}mv = $&pmean"
  echo "prbs_delay_min_ps_$emf{}mv = $&pmin"
  echo "prbs_delay_max_ps_$emf{}mv = $&pmax"
  echo "prbs_delay_pp_ps_$emf{}mv = $&ppp"
  echo "icc_ua_$emf{}mv = $&icc_ua"
  echo "idd_ua_$emf{}mv = $&idd_ua"
end

* input capacitance a side at the crossing (inputs balanced), differential
* drive at the 1010 fundamental
ac lin 1 622e6 622e6
let cin = real(1e15*imag(i(vsense_p)/v(pin_p))/(2*pi*real(frequency)))
let cin_ff = vecmax(cin)
echo "input_cap_ff = $&cin_ff"
.endc

.end
