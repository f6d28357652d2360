.subckt flash resp resn
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdd vss

* INPUT STAGES AND LATCHES
* Slice i compares the residue with tap i minus tap 32 - i. Both inputs of each latch pair take the
* preamplifier output, so the two pairs of the double-tail cell see the full difference.
xin1 resp resn tap1 tap31 pre1p pre1n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc1 pre1p pre1n pre1n pre1p cmp2 d1 dn1 vdd vss comparator
xin2 resp resn tap2 tap30 pre2p pre2n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc2 pre2p pre2n pre2n pre2p cmp2 d2 dn2 vdd vss comparator
xin3 resp resn tap3 tap29 pre3p pre3n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc3 pre3p pre3n pre3n pre3p cmp2 d3 dn3 vdd vss comparator
xin4 resp resn tap4 tap28 pre4p pre4n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc4 pre4p pre4n pre4n pre4p cmp2 d4 dn4 vdd vss comparator
xin5 resp resn tap5 tap27 pre5p pre5n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc5 pre5p pre5n pre5n pre5p cmp2 d5 dn5 vdd vss comparator
xin6 resp resn tap6 tap26 pre6p pre6n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc6 pre6p pre6n pre6n pre6p cmp2 d6 dn6 vdd vss comparator
xin7 resp resn tap7 tap25 pre7p pre7n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc7 pre7p pre7n pre7n pre7p cmp2 d7 dn7 vdd vss comparator
xin8 resp resn tap8 tap24 pre8p pre8n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc8 pre8p pre8n pre8n pre8p cmp2 d8 dn8 vdd vss comparator
xin9 resp resn tap9 tap23 pre9p pre9n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc9 pre9p pre9n pre9n pre9p cmp2 d9 dn9 vdd vss comparator
xin10 resp resn tap10 tap22 pre10p pre10n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc10 pre10p pre10n pre10n pre10p cmp2 d10 dn10 vdd vss comparator
xin11 resp resn tap11 tap21 pre11p pre11n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc11 pre11p pre11n pre11n pre11p cmp2 d11 dn11 vdd vss comparator
xin12 resp resn tap12 tap20 pre12p pre12n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc12 pre12p pre12n pre12n pre12p cmp2 d12 dn12 vdd vss comparator
xin13 resp resn tap13 tap19 pre13p pre13n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc13 pre13p pre13n pre13n pre13p cmp2 d13 dn13 vdd vss comparator
xin14 resp resn tap14 tap18 pre14p pre14n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc14 pre14p pre14n pre14n pre14p cmp2 d14 dn14 vdd vss comparator
xin15 resp resn tap15 tap17 pre15p pre15n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc15 pre15p pre15n pre15n pre15p cmp2 d15 dn15 vdd vss comparator
xin16 resp resn tap16 tap16 pre16p pre16n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc16 pre16p pre16n pre16n pre16p cmp2 d16 dn16 vdd vss comparator
xin17 resp resn tap17 tap15 pre17p pre17n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc17 pre17p pre17n pre17n pre17p cmp2 d17 dn17 vdd vss comparator
xin18 resp resn tap18 tap14 pre18p pre18n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc18 pre18p pre18n pre18n pre18p cmp2 d18 dn18 vdd vss comparator
xin19 resp resn tap19 tap13 pre19p pre19n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc19 pre19p pre19n pre19n pre19p cmp2 d19 dn19 vdd vss comparator
xin20 resp resn tap20 tap12 pre20p pre20n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc20 pre20p pre20n pre20n pre20p cmp2 d20 dn20 vdd vss comparator
xin21 resp resn tap21 tap11 pre21p pre21n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc21 pre21p pre21n pre21n pre21p cmp2 d21 dn21 vdd vss comparator
xin22 resp resn tap22 tap10 pre22p pre22n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc22 pre22p pre22n pre22n pre22p cmp2 d22 dn22 vdd vss comparator
xin23 resp resn tap23 tap9 pre23p pre23n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc23 pre23p pre23n pre23n pre23p cmp2 d23 dn23 vdd vss comparator
xin24 resp resn tap24 tap8 pre24p pre24n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc24 pre24p pre24n pre24n pre24p cmp2 d24 dn24 vdd vss comparator
xin25 resp resn tap25 tap7 pre25p pre25n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc25 pre25p pre25n pre25n pre25p cmp2 d25 dn25 vdd vss comparator
xin26 resp resn tap26 tap6 pre26p pre26n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc26 pre26p pre26n pre26n pre26p cmp2 d26 dn26 vdd vss comparator
xin27 resp resn tap27 tap5 pre27p pre27n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc27 pre27p pre27n pre27n pre27p cmp2 d27 dn27 vdd vss comparator
xin28 resp resn tap28 tap4 pre28p pre28n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc28 pre28p pre28n pre28n pre28p cmp2 d28 dn28 vdd vss comparator
xin29 resp resn tap29 tap3 pre29p pre29n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc29 pre29p pre29n pre29n pre29p cmp2 d29 dn29 vdd vss comparator
xin30 resp resn tap30 tap2 pre30p pre30n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc30 pre30p pre30n pre30n pre30p cmp2 d30 dn30 vdd vss comparator
xin31 resp resn tap31 tap1 pre31p pre31n phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input
xc31 pre31p pre31n pre31n pre31p cmp2 d31 dn31 vdd vss comparator

* WIRE LOADS
* Estimated before layout: 2 fF per slice on each shared line and 5 fF for each long run.
cw_resp resp vss 67f
cw_resn resn vss 67f
cw_phi1 phi1 vss 67f
cw_phi1b phi1b vss 67f
cw_phi1e phi1e vss 67f
cw_phi1eb phi1eb vss 67f
cw_phi2 phi2 vss 67f
cw_phi2b phi2b vss 67f
cw_cmp2 cmp2 vss 67f
cw_vcm vcm vss 67f
cw_ibias ibias vss 67f
cw_tap1 tap1 vss 9f
cw_tap2 tap2 vss 9f
cw_tap3 tap3 vss 9f
cw_tap4 tap4 vss 9f
cw_tap5 tap5 vss 9f
cw_tap6 tap6 vss 9f
cw_tap7 tap7 vss 9f
cw_tap8 tap8 vss 9f
cw_tap9 tap9 vss 9f
cw_tap10 tap10 vss 9f
cw_tap11 tap11 vss 9f
cw_tap12 tap12 vss 9f
cw_tap13 tap13 vss 9f
cw_tap14 tap14 vss 9f
cw_tap15 tap15 vss 9f
cw_tap16 tap16 vss 9f
cw_tap17 tap17 vss 9f
cw_tap18 tap18 vss 9f
cw_tap19 tap19 vss 9f
cw_tap20 tap20 vss 9f
cw_tap21 tap21 vss 9f
cw_tap22 tap22 vss 9f
cw_tap23 tap23 vss 9f
cw_tap24 tap24 vss 9f
cw_tap25 tap25 vss 9f
cw_tap26 tap26 vss 9f
cw_tap27 tap27 vss 9f
cw_tap28 tap28 vss 9f
cw_tap29 tap29 vss 9f
cw_tap30 tap30 vss 9f
cw_tap31 tap31 vss 9f
cw_pre1p pre1p vss 2f
cw_pre1n pre1n vss 2f
cw_pre2p pre2p vss 2f
cw_pre2n pre2n vss 2f
cw_pre3p pre3p vss 2f
cw_pre3n pre3n vss 2f
cw_pre4p pre4p vss 2f
cw_pre4n pre4n vss 2f
cw_pre5p pre5p vss 2f
cw_pre5n pre5n vss 2f
cw_pre6p pre6p vss 2f
cw_pre6n pre6n vss 2f
cw_pre7p pre7p vss 2f
cw_pre7n pre7n vss 2f
cw_pre8p pre8p vss 2f
cw_pre8n pre8n vss 2f
cw_pre9p pre9p vss 2f
cw_pre9n pre9n vss 2f
cw_pre10p pre10p vss 2f
cw_pre10n pre10n vss 2f
cw_pre11p pre11p vss 2f
cw_pre11n pre11n vss 2f
cw_pre12p pre12p vss 2f
cw_pre12n pre12n vss 2f
cw_pre13p pre13p vss 2f
cw_pre13n pre13n vss 2f
cw_pre14p pre14p vss 2f
cw_pre14n pre14n vss 2f
cw_pre15p pre15p vss 2f
cw_pre15n pre15n vss 2f
cw_pre16p pre16p vss 2f
cw_pre16n pre16n vss 2f
cw_pre17p pre17p vss 2f
cw_pre17n pre17n vss 2f
cw_pre18p pre18p vss 2f
cw_pre18n pre18n vss 2f
cw_pre19p pre19p vss 2f
cw_pre19n pre19n vss 2f
cw_pre20p pre20p vss 2f
cw_pre20n pre20n vss 2f
cw_pre21p pre21p vss 2f
cw_pre21n pre21n vss 2f
cw_pre22p pre22p vss 2f
cw_pre22n pre22n vss 2f
cw_pre23p pre23p vss 2f
cw_pre23n pre23n vss 2f
cw_pre24p pre24p vss 2f
cw_pre24n pre24n vss 2f
cw_pre25p pre25p vss 2f
cw_pre25n pre25n vss 2f
cw_pre26p pre26p vss 2f
cw_pre26n pre26n vss 2f
cw_pre27p pre27p vss 2f
cw_pre27n pre27n vss 2f
cw_pre28p pre28p vss 2f
cw_pre28n pre28n vss 2f
cw_pre29p pre29p vss 2f
cw_pre29n pre29n vss 2f
cw_pre30p pre30p vss 2f
cw_pre30n pre30n vss 2f
cw_pre31p pre31p vss 2f
cw_pre31n pre31n vss 2f
cw_d1 d1 vss 5f
cw_d2 d2 vss 5f
cw_d3 d3 vss 5f
cw_d4 d4 vss 5f
cw_d5 d5 vss 5f
cw_d6 d6 vss 5f
cw_d7 d7 vss 5f
cw_d8 d8 vss 5f
cw_d9 d9 vss 5f
cw_d10 d10 vss 5f
cw_d11 d11 vss 5f
cw_d12 d12 vss 5f
cw_d13 d13 vss 5f
cw_d14 d14 vss 5f
cw_d15 d15 vss 5f
cw_d16 d16 vss 5f
cw_d17 d17 vss 5f
cw_d18 d18 vss 5f
cw_d19 d19 vss 5f
cw_d20 d20 vss 5f
cw_d21 d21 vss 5f
cw_d22 d22 vss 5f
cw_d23 d23 vss 5f
cw_d24 d24 vss 5f
cw_d25 d25 vss 5f
cw_d26 d26 vss 5f
cw_d27 d27 vss 5f
cw_d28 d28 vss 5f
cw_d29 d29 vss 5f
cw_d30 d30 vss 5f
cw_d31 d31 vss 5f

.ends flash
