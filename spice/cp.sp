.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 cp_en ibias ncomp vcp vdd vss

* REFERENCE AND TRIM
* ibias is the drain of the reference diode. The bias block sinks 16 units of 1.95 uA
* at tt from it and the trim legs add code units mirrored from ncomp, so the diode carries
* (16 + code) x 1.95 uA and the up source (16 + code) x 1.25 uA, 40 uA at code 16.
* The diode is the same split device as the source: an 84 nm lvt bottom under a
* 21 nm slvt top on one gate. 1000 fins against the source's 644 set the 1.25 uA unit at
* tt. The source's top device sees more drain voltage than the diode's, which moves the
* source current by under 1% from the fin ratio at mid-window.
Nref ref_mid ibias vdd vdd pmos_lvt l=84n nfin=1000 asej={junction_area(1000)} adej={junction_area(1000)} psej={junction_perimeter(1000)} pdej={junction_perimeter(1000)} delvtrand={dvt(1000)}
Nref_top ibias ibias ref_mid vdd pmos_slvt l=21n nfin=1000 asej={junction_area(1000)} adej={junction_area(1000)} psej={junction_perimeter(1000)} pdej={junction_perimeter(1000)} delvtrand={dvt(1000)}
* one fin a unit, binary weighted, six legs for codes 0 to 63. Each leg is split like the
* bias block's sink, so that the units hold their ratio to its 16 base units whatever the
* level of ibias.
Nt0 trim_mid0 ncomp vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nt0_top t0 ncomp trim_mid0 vss nmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nt1 trim_mid1 ncomp vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_top t1 ncomp trim_mid1 vss nmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2 trim_mid2 ncomp vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nt2_top t2 ncomp trim_mid2 vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nt3 trim_mid3 ncomp vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nt3_top t3 ncomp trim_mid3 vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nt4 trim_mid4 ncomp vss vss nmos_lvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}
Nt4_top t4 ncomp trim_mid4 vss nmos_slvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}
Nt5 trim_mid5 ncomp vss vss nmos_lvt l=21n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} delvtrand={dvt(32)}
Nt5_top t5 ncomp trim_mid5 vss nmos_slvt l=21n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} delvtrand={dvt(32)}
* Each switch has its leg's fins, 2 at least, so bits 1 to 5 run at one density and the
* law keeps within 0.02 of a step of a straight line at every corner and crossing.
Ns0 ibias trim0 t0 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Ns1 ibias trim1 t1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Ns2 ibias trim2 t2 vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Ns3 ibias trim3 t3 vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Ns4 ibias trim4 t4 vss nmos_lvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}
Ns5 ibias trim5 t5 vss nmos_lvt l=21n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} delvtrand={dvt(32)}
* enable: pulls the mirror gate to VDD against the bias sink and the legs, and the replica
* loop then turns the down current off. 32 fins hold ibias within 40 mV of VDD at code 63
* at ff, 110 C, 0.665 V, where 8 fins left it 135 mV under VDD and the source leaking 0.3 uA.
Nen ibias cp_en vdd vdd pmos_lvt l=21n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} delvtrand={dvt(32)}

* SOURCES AND STEERING
* The up source is split in two on one gate. The slvt top device holds the 84 nm
* bottom device at a nearly fixed drain voltage, as a cascode would, and needs no
* bias of its own. The up current at code 16 moves about 1% over the control window at tt.
* 644 fins: code 63 at ss with passives at 0.8 carries 112 uA, and the source there keeps
* 112 mV across its bottom device at VDD - 0.2 V. There the up and down currents drift
* 2.0 and 2.4% over the window with 516 fins, 1.8 and 2.1% with 644.
Nup up_mid ibias vdd vdd pmos_lvt l=84n nfin=644 asej={junction_area(644)} adej={junction_area(644)} psej={junction_perimeter(644)} pdej={junction_perimeter(644)} delvtrand={dvt(644)}
Nup_top psrc ibias up_mid vdd pmos_slvt l=21n nfin=644 asej={junction_area(644)} adej={junction_area(644)} psej={junction_perimeter(644)} pdej={junction_perimeter(644)} delvtrand={dvt(644)}
* 128-fin up switches: their drop comes out of the 0.2 V left at the top of the window,
* 14 mV at 112 uA at ss with passives at 0.8 (code 63)
Nupo vcp upb psrc vdd pmos_lvt l=21n nfin=128 asej={junction_area(128)} adej={junction_area(128)} psej={junction_perimeter(128)} pdej={junction_perimeter(128)} delvtrand={dvt(128)}
Nupd dump up psrc vdd pmos_lvt l=21n nfin=128 asej={junction_area(128)} adej={junction_area(128)} psej={junction_perimeter(128)} pdej={junction_perimeter(128)} delvtrand={dvt(128)}
* 48-fin down switches: at vcp = 0.2 V they drop 14 mV at code 63 at tt and 24 mV at ss
* with passives at 0.8, out of the 0.2 V left at the bottom of the window
Ndno vcp dn nsrc vss nmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}
Ndnd dump dnb nsrc vss nmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}
* rvt: the down gate sits near 0.4 V, where the replica amplifier keeps its gain up to vcp = VDD - 0.2 V
* 48 fins at 42 nm: vn at 0.39 V at code 63 at tt and 0.40 V at ss with passives at 0.8,
* where the 16 fins of the 5-bit pump needed 0.62 V
Ndn nsrc vn vss vss nmos_rvt l=42n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}

* REPLICA
* A quarter-size copy of one steered branch. Its mid node is held at vcp, so the
* down current equals the up current at the same drain voltages.
Nrup rup_mid ibias vdd vdd pmos_lvt l=84n nfin=161 asej={junction_area(161)} adej={junction_area(161)} psej={junction_perimeter(161)} pdej={junction_perimeter(161)} delvtrand={dvt(161)}
Nrup_top rsrc ibias rup_mid vdd pmos_slvt l=21n nfin=161 asej={junction_area(161)} adej={junction_area(161)} psej={junction_perimeter(161)} pdej={junction_perimeter(161)} delvtrand={dvt(161)}
Nrsp rmid vss rsrc vdd pmos_lvt l=21n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} delvtrand={dvt(32)}
Nrsn rmid vdd rnsrc vss nmos_lvt l=21n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} delvtrand={dvt(12)}
Nrdn rnsrc vn vss vss nmos_rvt l=42n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} delvtrand={dvt(12)}

* REPLICA AMPLIFIER
* slvt pair: the inputs must work down to vcp = 0.2 V
* 4 fins a side on the 10 uA tail. At vcp = 0.2 V the tail keeps only 27 mV of drain at
* tt, and the up/down mismatch still stays within 0.8% over the window and the codes at
* every corner and crossing.
Nra1 ra_d rmid ra_t vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nra2 vn vcp ra_t vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* 2-fin loads: ra_d sits at 0.38 to 0.43 V over the window at tt, beside the down
* gate's 0.34 V at code 16 and 0.39 V at code 63
Nra3 ra_d ra_d vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nra4 vn ra_d vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
* tails: 10 uA from ncomp
Nra5 ra_t ncomp vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* dominant pole of the replica loop
Cvn vn vss {2p*cap_scale}

* DUMP BUFFER
* Two stages hold dump at vcp, because a source node that moves from dump to vcp at a
* steering change carries dump's error onto vcp. The single-stage follower on a 10 uA tail
* that this replaces left dump about 0.09 mV a picosecond of offset from vcp, and the charge
* per cycle at 0.935 to 0.952 of Icp times the offset (this detector, tt, code 16, +-5 to
* +-100 ps, mid-window). An 80 uA single stage reached 0.986 to 1.004 there, but dump
* ran from 7.6 mV over vcp at 0.2 V to 17.6 mV under at VDD - 0.2 V.
* First stage: the replica amplifier's pair, loads and tail, dump on the diode side.
Nba1 ba_d dump ba_t vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nba2 ba_o vcp ba_t vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nba3 ba_d ba_d vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nba4 ba_o ba_d vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nba5 ba_t ncomp vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* 8-fin output at the loads' 2.5 uA a fin: ba_o then sits at ba_d's voltage, the pair's drains
* match whatever vcp, and dump stays 0.25 to 2.0 mV under vcp over the window at every
* corner, where the single stage ranged from 6.8 mV over to 9.5 mV under.
Nbo dump ba_o vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
* 8 fins: 20 uA from ncomp at tt, the output's bias
Nbs dump ncomp vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
* The buffer's dominant pole, which also holds dump through the single-sided part of each
* pulse. With 1 pF the loop rang at about 0.5 GHz and the charge per cycle at code 49 and
* 2*VDD/3 ran 2.0% short at tt; 2 pF left 1.0% and 4 pF 0.5%. The pump bench's 1.6 ns hold
* pulses deliver 0.978 of Icp times their length at tt, against 0.909 before.
Cdump dump vss {4p*cap_scale}

* WIRE LOADS
Cw_t0 t0 vss {0.15f*cap_scale*wire_scale}
Cw_t1 t1 vss {0.15f*cap_scale*wire_scale}
Cw_t2 t2 vss {0.15f*cap_scale*wire_scale}
Cw_t3 t3 vss {0.15f*cap_scale*wire_scale}
Cw_t4 t4 vss {0.15f*cap_scale*wire_scale}
Cw_t5 t5 vss {0.15f*cap_scale*wire_scale}
Cw_trim_mid0 trim_mid0 vss {0.15f*cap_scale*wire_scale}
Cw_trim_mid1 trim_mid1 vss {0.15f*cap_scale*wire_scale}
Cw_trim_mid2 trim_mid2 vss {0.15f*cap_scale*wire_scale}
Cw_trim_mid3 trim_mid3 vss {0.15f*cap_scale*wire_scale}
Cw_trim_mid4 trim_mid4 vss {0.15f*cap_scale*wire_scale}
Cw_trim_mid5 trim_mid5 vss {0.15f*cap_scale*wire_scale}
Cw_psrc psrc vss {0.15f*cap_scale*wire_scale}
Cw_up_mid up_mid vss {0.15f*cap_scale*wire_scale}
Cw_ref_mid ref_mid vss {0.15f*cap_scale*wire_scale}
Cw_rup_mid rup_mid vss {0.15f*cap_scale*wire_scale}
Cw_nsrc nsrc vss {0.15f*cap_scale*wire_scale}
Cw_dump dump vss {0.15f*cap_scale*wire_scale}
Cw_vn vn vss {0.15f*cap_scale*wire_scale}
Cw_rsrc rsrc vss {0.15f*cap_scale*wire_scale}
Cw_rmid rmid vss {0.15f*cap_scale*wire_scale}
Cw_rnsrc rnsrc vss {0.15f*cap_scale*wire_scale}
Cw_ra_d ra_d vss {0.15f*cap_scale*wire_scale}
Cw_ra_t ra_t vss {0.15f*cap_scale*wire_scale}
Cw_ba_d ba_d vss {0.15f*cap_scale*wire_scale}
Cw_ba_o ba_o vss {0.15f*cap_scale*wire_scale}
Cw_ba_t ba_t vss {0.15f*cap_scale*wire_scale}
.ends cp
