* divider: static CML divide-by-two with emitter-follower outputs
.subckt divider ck_p ck_n i_p i_n q_p q_n vcc gnd vbn

* master latch, transparent while ck is high, fed the slave's inverted output
xrmp vcc master_p gnd rppd w=2u l=3.6u                  $ 500 ohm, 300 mV swing at 0.6 mA
xrmn vcc master_n gnd rppd w=2u l=3.6u                  $ 500 ohm, 300 mV swing at 0.6 mA
xqmdp master_n slave_n master_track gnd npn13G2 Nx=1    $ 0.6 mA, fT 260 GHz
xqmdn master_p slave_p master_track gnd npn13G2 Nx=1    $ 0.6 mA, fT 260 GHz
xqmhp master_n master_p master_hold gnd npn13G2 Nx=1    $ 0.6 mA, fT 260 GHz
xqmhn master_p master_n master_hold gnd npn13G2 Nx=1    $ 0.6 mA, fT 260 GHz
* Each hold-side clock transistor is three times its track side, so both
* latches hold near the clock crossing. Without that dead band a slow clock
* edge leaves master and slave transparent together and the loop races.
xqmcp master_track ck_p master_tail gnd npn13G2 Nx=1    $ small clock load
xqmcn master_hold ck_n master_tail gnd npn13G2 Nx=3     $ hold wins by 30 mV at the crossing
xmmt master_tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6  $ 0.6 mA tail

* slave latch, transparent while ck is low
xrsp vcc slave_p gnd rppd w=2u l=3.6u                   $ 500 ohm, 300 mV swing at 0.6 mA
xrsn vcc slave_n gnd rppd w=2u l=3.6u                   $ 500 ohm, 300 mV swing at 0.6 mA
xqsdp slave_n master_p slave_track gnd npn13G2 Nx=1     $ 0.6 mA, fT 260 GHz
xqsdn slave_p master_n slave_track gnd npn13G2 Nx=1     $ 0.6 mA, fT 260 GHz
xqshp slave_n slave_p slave_hold gnd npn13G2 Nx=1       $ 0.6 mA, fT 260 GHz
xqshn slave_p slave_n slave_hold gnd npn13G2 Nx=1       $ 0.6 mA, fT 260 GHz
xqscp slave_track ck_n slave_tail gnd npn13G2 Nx=1      $ small clock load
xqscn slave_hold ck_p slave_tail gnd npn13G2 Nx=3       $ hold wins by 30 mV at the crossing
xmst slave_tail vbn gnd gnd sg13_lv_nmos w=10u l=1u ng=1 m=6   $ 0.6 mA tail

* output followers
xqfip vcc master_p i_p gnd npn13G2 Nx=1                 $ 1 mA, fT 300 GHz
xqfin vcc master_n i_n gnd npn13G2 Nx=1                 $ 1 mA, fT 300 GHz
xqfqp vcc slave_p q_p gnd npn13G2 Nx=1                  $ 1 mA, fT 300 GHz
xqfqn vcc slave_n q_n gnd npn13G2 Nx=1                  $ 1 mA, fT 300 GHz
xrfip i_p gnd gnd rppd w=2u l=11u                       $ 1.45 kohm, 1 mA sink
xrfin i_n gnd gnd rppd w=2u l=11u                       $ 1.45 kohm, 1 mA sink
xrfqp q_p gnd gnd rppd w=2u l=11u                       $ 1.45 kohm, 1 mA sink
xrfqn q_n gnd gnd rppd w=2u l=11u                       $ 1.45 kohm, 1 mA sink

* wire estimates
xcwckp ck_p gnd cparasitic c=6f                         $ 30 um to both clock pairs
xcwckn ck_n gnd cparasitic c=6f                         $ 30 um to both clock pairs
xcwmp master_p gnd cparasitic c=6f                      $ 30 um, own pair, follower, slave
xcwmn master_n gnd cparasitic c=6f                      $ 30 um, own pair, follower, slave
xcwsp slave_p gnd cparasitic c=6f                       $ 30 um, own pair, follower, master
xcwsn slave_n gnd cparasitic c=6f                       $ 30 um, own pair, follower, master
xcwmt master_track gnd cparasitic c=2f                  $ 10 um
xcwmh master_hold gnd cparasitic c=2f                   $ 10 um
xcwst slave_track gnd cparasitic c=2f                   $ 10 um
xcwsh slave_hold gnd cparasitic c=2f                    $ 10 um
xcwmtl master_tail gnd cparasitic c=2f                  $ 10 um
xcwstl slave_tail gnd cparasitic c=2f                   $ 10 um
xcwip i_p gnd cparasitic c=4f                           $ 20 um to the port
xcwin i_n gnd cparasitic c=4f                           $ 20 um to the port
xcwqp q_p gnd cparasitic c=4f                           $ 20 um to the port
xcwqn q_n gnd cparasitic c=4f                           $ 20 um to the port
.ends divider
