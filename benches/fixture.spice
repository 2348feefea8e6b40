* Bench fixtures around the LNA macro
* ----------------------------------------------------------------------------
* fixture.spice
* Choke, supply feed, mixer load and control drivers
* ----------------------------------------------------------------------------

* Off-core input choke: 20 nH with 1 ohm DC resistance, Q = 10 at 2.45 GHz
.subckt lna_choke pin
lch  pin  mid 20n
rdc  mid  0   1
rsh  pin  0   3.18k
.ends lna_choke

* Chip grid and bond wire between the supply and vdd
.subckt lna_feed supply vdd
rgrid supply mid 0.5
lbond mid    vdd 0.5n
.ends lna_feed

* Mixer gate load, 150 fF at typical
.subckt lna_mixer_load node
xc node 0 cap_cmim w=9.95u l=9.95u
.ends lna_mixer_load

* Control inputs: kit buffers on vdig between the logic and lna_sw
.subckt lna_drivers vdig bias_en_in charge_in bias_en charge
xbuf1 bias_en bias_en_in vdig 0 sg13g2_buf_1
xbuf2 charge  charge_in  vdig 0 sg13g2_buf_1
.ends lna_drivers
