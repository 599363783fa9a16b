.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 cp_en ibias ncomp vcp vdd vss

* REFERENCE AND TRIM
* ibias is the drain of the diode below. The bias block sinks 16 units of 2.5 uA
* from it and the trim legs add code units mirrored from ncomp. A diode-to-source
* ratio of 3:2 would give Icp = (16 + code)/24 * 40 uA. The diode has 152 fins
* rather than 144 because it runs at a lower source-drain voltage than the sources.
Nref ibias ibias vdd vdd pmos_lvt l=84n nfin=152 delvtrand={dvt(152)}
* one fin a unit of 2.5 uA, binary weighted
Nt0 t0 ncomp vss vss nmos_lvt l=21n nfin=1 delvtrand={dvt(1)}
Nt1 t1 ncomp vss vss nmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Nt2 t2 ncomp vss vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nt3 t3 ncomp vss vss nmos_lvt l=21n nfin=8 delvtrand={dvt(8)}
Ns0 ibias trim0 t0 vss nmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Ns1 ibias trim1 t1 vss nmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Ns2 ibias trim2 t2 vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Ns3 ibias trim3 t3 vss nmos_lvt l=21n nfin=8 delvtrand={dvt(8)}
* enable: 8 fins pull the mirror gate to VDD against the bias sink, and the replica
* loop then turns the down current off
Nen ibias cp_en vdd vdd pmos_lvt l=21n nfin=8 delvtrand={dvt(8)}

* SOURCES AND STEERING
* 84 nm: four times the minimum length holds the up current within 4% over the window
Nup psrc ibias vdd vdd pmos_lvt l=84n nfin=96 delvtrand={dvt(96)}
* 16-fin switches: their drop comes out of the 0.2 V left at the ends of the window
Nupo vcp upb psrc vdd pmos_lvt l=21n nfin=16 delvtrand={dvt(16)}
Nupd dump up psrc vdd pmos_lvt l=21n nfin=16 delvtrand={dvt(16)}
Ndno vcp dn nsrc vss nmos_lvt l=21n nfin=16 delvtrand={dvt(16)}
Ndnd dump dnb nsrc vss nmos_lvt l=21n nfin=16 delvtrand={dvt(16)}
* rvt: the down gate sits near 0.4 V, where the replica amplifier keeps its gain up to vcp = VDD - 0.2 V
Ndn nsrc vn vss vss nmos_rvt l=42n nfin=16 delvtrand={dvt(16)}

* REPLICA
* A quarter-size copy of one steered branch. Its mid node is held at vcp, so the
* down current equals the up current at the same drain voltages.
Nrup rsrc ibias vdd vdd pmos_lvt l=84n nfin=24 delvtrand={dvt(24)}
Nrsp rmid vss rsrc vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nrsn rmid vdd rnsrc vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nrdn rnsrc vn vss vss nmos_rvt l=42n nfin=4 delvtrand={dvt(4)}

* REPLICA AMPLIFIER
* slvt pair: the inputs must work down to vcp = 0.2 V
Nra1 ra_d rmid ra_t vss nmos_slvt l=21n nfin=4 delvtrand={dvt(4)}
Nra2 vn vcp ra_t vss nmos_slvt l=21n nfin=4 delvtrand={dvt(4)}
Nra3 ra_d ra_d vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Nra4 vn ra_d vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
* tails: 10 uA from ncomp
Nra5 ra_t ncomp vss vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
* dominant pole of the replica loop
Cvn vn vss {2p*cap_scale}

* DUMP BUFFER
Nba1 ba_d vcp ba_t vss nmos_slvt l=21n nfin=4 delvtrand={dvt(4)}
Nba2 dump dump ba_t vss nmos_slvt l=21n nfin=4 delvtrand={dvt(4)}
Nba3 ba_d ba_d vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Nba4 dump ba_d vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Nba5 ba_t ncomp vss vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
* holds the dump node through the up-only and down-only pulses of acquisition
Cdump dump vss {1p*cap_scale}

* WIRE LOADS
Cw_t0 t0 vss {0.15f*cap_scale*wire_scale}
Cw_t1 t1 vss {0.15f*cap_scale*wire_scale}
Cw_t2 t2 vss {0.15f*cap_scale*wire_scale}
Cw_t3 t3 vss {0.15f*cap_scale*wire_scale}
Cw_psrc psrc vss {0.15f*cap_scale*wire_scale}
Cw_nsrc nsrc vss {0.15f*cap_scale*wire_scale}
Cw_dump dump vss {0.15f*cap_scale*wire_scale}
Cw_vn vn vss {0.15f*cap_scale*wire_scale}
Cw_rsrc rsrc vss {0.15f*cap_scale*wire_scale}
Cw_rmid rmid vss {0.15f*cap_scale*wire_scale}
Cw_rnsrc rnsrc vss {0.15f*cap_scale*wire_scale}
Cw_ra_d ra_d vss {0.15f*cap_scale*wire_scale}
Cw_ra_t ra_t vss {0.15f*cap_scale*wire_scale}
Cw_ba_d ba_d vss {0.15f*cap_scale*wire_scale}
Cw_ba_t ba_t vss {0.15f*cap_scale*wire_scale}
.ends cp
