* Read channel: column loads, precharge, equalizer, comparators and decoder

.subckt readchan vddld vddcmp vss bd rb0 rb1 rb2 vpb vclamp pre wld sae pd
+ rdyi d0 d1 rdy done

* CONTROL BUFFERS
* pre fans out to nine blocks and sae and pd to three each; wld drives
* the four load gates straight from the dummy wordline
xbufpre pre_i pre vddld vss sg13g2_buf_4
xbufsae sae_i sae vddcmp vss sg13g2_buf_2
xbufpd pd_i pd vddcmp vss sg13g2_buf_2

* COLUMN LOADS
xloadbd vddld vss bd vpb vclamp pre_i wld colload
xload0 vddld vss rb0 vpb vclamp pre_i wld colload
xload1 vddld vss rb1 vpb vclamp pre_i wld colload
xload2 vddld vss rb2 vpb vclamp pre_i wld colload

* PRECHARGE
xfollow vddld vss bd vclamp pre_i prefollow
xequal vddld vss bd rb0 rb1 rb2 pre_i equalizer

* COMPARATORS
xcmp0 vddcmp vss bd rb0 pre_i sae_i pd_i t0 r0 comparator
xcmp1 vddcmp vss bd rb1 pre_i sae_i pd_i t1 r1 comparator
xcmp2 vddcmp vss bd rb2 pre_i sae_i pd_i t2 r2 comparator

* bd carries three comparator inputs, so each reference node gets two
* dummies. They are sized from the levels bench, which shows each reference
* node within 3 % of bd at tt without a trim capacitor.
xdummy0a vddcmp vss rb0 cmpdummy
xdummy0b vddcmp vss rb0 cmpdummy
xdummy1a vddcmp vss rb1 cmpdummy
xdummy1b vddcmp vss rb1 cmpdummy
xdummy2a vddcmp vss rb2 cmpdummy
xdummy2b vddcmp vss rb2 cmpdummy

* DECODER
xdecode vddcmp vss t0 t1 t2 r0 r1 r2 rdyi d0 d1 rdy done thermdec

* WIRE LOADS
* Metal2 at 0.10 fF/um, each node runs 50 um from the mux over the loads and comparators
xwirebd bd vss cparasitic c=5f
xwire0 rb0 vss cparasitic c=5f
xwire1 rb1 vss cparasitic c=5f
xwire2 rb2 vss cparasitic c=5f
* vpb runs 120 um from the bias along the four loads
xwirevpb vpb vss cparasitic c=12f
.ends readchan
