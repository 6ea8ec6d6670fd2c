* termination: 50 ohm per side on die, ESD to both rails
.subckt termination rx_p rx_n vcc gnd

* pad ESD
xesd_hp vcc rx_p gnd diodevdd_2kv m=1    $ 2 kV HBM; both diodes load the pad with 50 fF at 2.45 V
xesd_lp vcc rx_p gnd diodevss_2kv m=1    $ 2 kV HBM
xesd_hn vcc rx_n gnd diodevdd_2kv m=1
xesd_ln vcc rx_n gnd diodevss_2kv m=1

* line termination
xrt_p rx_p vtt gnd rppd w=4u l=0.5u      $ 50 ohm, 4 um wide for the 1 mA common-mode current
xrt_n rx_n vtt gnd rppd w=4u l=0.5u

* termination point, tied to vcc and filtered
xrv vtt vcc gnd rppd w=4u l=0.31u        $ about 30 ohm, filters rail noise at vtt above 2 GHz
xcv vtt gnd cap_cmim w=40u l=40u         $ 2.4 pF
xcw_p rx_p gnd cparasitic c=8f           $ 40 um pad to termination
xcw_n rx_n gnd cparasitic c=8f
xcw_v vtt gnd cparasitic c=4f

.ends termination
