* sampler: CML master-slave flip-flop, npn13G2 with sg13_lv tails

.subckt sampler d_p d_n ck_p ck_n q_p q_n vcc gnd vbn

* Each clock pair has its hold device twice the size of its track device, which
* moves each latch's threshold about 18 mV towards holding. With a sine clock an even
* pair leaves both latches half open at the falling crossing, and a master that has
* new data waiting then races it into the closing slave.

* The master's data and hold pairs set the offset, and the kit draws one area spread
* per npn13G2 instance whatever its Nx. They are therefore built from separate Nx=1
* units, drawn interleaved, so that each side averages the spread of its units.

* The clock reaches the clock pairs through MIM capacitors, and a divider sets
* their bases at 0.6 of vcc. Driven directly, the tails sat one base-emitter drop
* under the interpolator's follower, which left them under 0.3 V at ss_cold.
xccp ck_p clock_p cap_cmim w=20u l=20u       ; 600 fF, ten times the clock pairs' input
xccn ck_n clock_n cap_cmim w=20u l=20u       ; 600 fF
xrbp clock_bias clock_p gnd rppd w=1u l=7.6u  ; 2 kohm, 1.3 ns with the coupling capacitor
xrbn clock_bias clock_n gnd rppd w=1u l=7.6u  ; 2 kohm
xrbt vcc clock_bias gnd rppd w=2u l=15.2u     ; 2 kohm, tails over 0.4 V at ss_cold
xrbb clock_bias gnd gnd rppd w=2u l=22.9u     ; 3 kohm, clock pairs over 0.4 V VCE

* master latch, transparent while ck is low
xrlm_p vcc m_p gnd rppd w=12u l=3.24u         ; 76 ohm, 10 times the area of 4u x 0.9u to match
xrlm_n vcc m_n gnd rppd w=12u l=3.24u         ; 76 ohm, 10 times the area of 4u x 0.9u to match
xqdm_p1 m_n d_p dm gnd npn13G2 Nx=1           ; five units a side, 0.8 mA each at full switch
xqdm_n1 m_p d_n dm gnd npn13G2 Nx=1
xqdm_p2 m_n d_p dm gnd npn13G2 Nx=1
xqdm_n2 m_p d_n dm gnd npn13G2 Nx=1
xqdm_p3 m_n d_p dm gnd npn13G2 Nx=1
xqdm_n3 m_p d_n dm gnd npn13G2 Nx=1
xqdm_p4 m_n d_p dm gnd npn13G2 Nx=1
xqdm_n4 m_p d_n dm gnd npn13G2 Nx=1
xqdm_p5 m_n d_p dm gnd npn13G2 Nx=1
xqdm_n5 m_p d_n dm gnd npn13G2 Nx=1
xqhm_p1 m_n m_p hm gnd npn13G2 Nx=1           ; six units a side, off the data pins
xqhm_n1 m_p m_n hm gnd npn13G2 Nx=1
xqhm_p2 m_n m_p hm gnd npn13G2 Nx=1
xqhm_n2 m_p m_n hm gnd npn13G2 Nx=1
xqhm_p3 m_n m_p hm gnd npn13G2 Nx=1
xqhm_n3 m_p m_n hm gnd npn13G2 Nx=1
xqhm_p4 m_n m_p hm gnd npn13G2 Nx=1
xqhm_n4 m_p m_n hm gnd npn13G2 Nx=1
xqhm_p5 m_n m_p hm gnd npn13G2 Nx=1
xqhm_n5 m_p m_n hm gnd npn13G2 Nx=1
xqhm_p6 m_n m_p hm gnd npn13G2 Nx=1
xqhm_n6 m_p m_n hm gnd npn13G2 Nx=1
xqcm_t dm clock_n tm gnd npn13G2 Nx=2            ; track side of the 2:1 clock pair
xqcm_h hm clock_p tm gnd npn13G2 Nx=4            ; hold side, 1 mA per unit keeps the tail up
xmtm tm vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=40   ; 4 mA tail

* slave latch, transparent while ck is high
xrls_p vcc q_p gnd rppd w=4u l=0.9u           ; 76 ohm, 4 mA gives 300 mV per side
xrls_n vcc q_n gnd rppd w=4u l=0.9u           ; 76 ohm, 4 mA gives 300 mV per side
xqds_p q_n m_p ds gnd npn13G2 Nx=2            ; 2 mA per unit at full switch, near peak fT
xqds_n q_p m_n ds gnd npn13G2 Nx=2
xqhs_p q_n q_p hs gnd npn13G2 Nx=2            ; hold pair, as the data pair
xqhs_n q_p q_n hs gnd npn13G2 Nx=2
xqcs_t ds clock_p ts gnd npn13G2 Nx=2            ; track side of the 2:1 clock pair
xqcs_h hs clock_n ts gnd npn13G2 Nx=4            ; hold side, 1 mA per unit keeps the tail up
xmts ts vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=40   ; 4 mA tail

* wire loads
xcw_dp d_p gnd cparasitic c=5f                ; 25 um along the data units
xcw_dn d_n gnd cparasitic c=5f                ; 25 um along the data units
xcw_ckp ck_p gnd cparasitic c=6f              ; 10 um and the capacitor's lower plate
xcw_ckn ck_n gnd cparasitic c=6f              ; 10 um and the capacitor's lower plate
xcw_clp clock_p gnd cparasitic c=4f           ; 20 um, capacitor to both clock pairs
xcw_cln clock_n gnd cparasitic c=4f           ; 20 um, capacitor to both clock pairs
xcw_clb clock_bias gnd cparasitic c=2f        ; 10 um
xcw_mp m_p gnd cparasitic c=11f               ; 55 um, over the master units to the slave
xcw_mn m_n gnd cparasitic c=11f               ; 55 um, over the master units to the slave
xcw_qp q_p gnd cparasitic c=4f                ; 20 um to the output pin
xcw_qn q_n gnd cparasitic c=4f                ; 20 um to the output pin
xcw_dm dm gnd cparasitic c=5f                 ; 25 um along the data units
xcw_hm hm gnd cparasitic c=5f                 ; 25 um along the hold units
xcw_ds ds gnd cparasitic c=2f                 ; 10 um
xcw_hs hs gnd cparasitic c=2f                 ; 10 um
xcw_tm tm gnd cparasitic c=3f                 ; 15 um to the tail
xcw_ts ts gnd cparasitic c=3f                 ; 15 um to the tail

.ends sampler
