* Constant-gm bias

.subckt constant_gm_bias en icp_ref vdd vss
* enable inverter
Np1 en_n en vdd vdd pmos_lvt l=20n nfin=1
Nn1 en_n en vss vss nmos_lvt l=20n nfin=1

* beta-multiplier core
* The 1:4 pair in weak inversion gives about 2 uA at tt.
Np2 nbias pbias vdd vdd pmos_lvt l=40n nfin=2
Np3 pbias pbias vdd vdd pmos_lvt l=40n nfin=2
Nn2 nbias nbias vss vss nmos_lvt l=40n nfin=1
Nn3 pbias nbias core_source vss nmos_lvt l=40n nfin=4
Rcore core_source vss {24k*rscale}

* start-up kick
* Keep the pull-up weak (rvt, 100 nm) so that nbias above about 0.2 V wins and releases the kick.
Np4 kick_top en_n vdd vdd pmos_lvt l=20n nfin=1
Np5 kick nbias kick_top vdd pmos_rvt l=100n nfin=1
Nn4 kick nbias vss vss nmos_lvt l=20n nfin=2
Nn5 kick en_n vss vss nmos_lvt l=20n nfin=1
Nn6 pbias kick vss vss nmos_lvt l=20n nfin=1

* shutdown
Np6 pbias en vdd vdd pmos_lvt l=20n nfin=1
Np7 pgate en vdd vdd pmos_lvt l=20n nfin=1

* reference divider
* Rref_bot is trimmed by 0.6 kohm for the on-resistance of Nn7.
Rref_top vdd vref {193.6k*rscale}
Rref_bot vref vref_foot {85.8k*rscale}
Nn7 vref_foot en vss vss nmos_lvt l=20n nfin=8

* level shifters
* Lift both inputs by one Vsg so that an NMOS pair and a PMOS load fit under 0.665 V.
* The load then tracks the replica gate over corners and the systematic offset stays under 1 mV.
Np8 replica_up pbias vdd vdd pmos_lvt l=40n nfin=1
Np9 replica_up replica vss vdd pmos_lvt l=40n nfin=2
Np10 vref_up pbias vdd vdd pmos_lvt l=40n nfin=1
Np11 vref_up vref vss vdd pmos_lvt l=40n nfin=2

* error amplifier
Nn8 tail nbias vss vss nmos_lvt l=40n nfin=1
Nn9 mirror replica_up tail vss nmos_lvt l=80n nfin=4
Nn10 pgate vref_up tail vss nmos_lvt l=80n nfin=4
Np12 mirror mirror vdd vdd pmos_lvt l=60n nfin=1
Np13 pgate mirror vdd vdd pmos_lvt l=60n nfin=1
Ccomp pgate vdd {0.1p*cscale}

* replica branch
* The replica runs at half the output current, so 0.216 V across 43.2 kohm leaves room for the cascode.
* Rdrop lifts the cascode drain to about 0.32 V, close to icp_ref, so that both cascodes see the same drain voltage.
* Without it the output runs 0.6 % low at tt.
Np14 replica_mid pgate vdd vdd pmos_lvt l=60n nfin=4
Np15 replica_drain cascode replica_mid vdd pmos_lvt l=20n nfin=2
Rdrop replica_drain replica {21.6k*rscale}
Rreplica replica vss {43.2k*rscale}

* output mirror
Np16 out_mid pgate vdd vdd pmos_lvt l=60n nfin=8
Np17 icp_ref cascode out_mid vdd pmos_lvt l=20n nfin=4

* cascode bias
* The gate sits at about 0.34 vdd, which leaves 0.14 V across Np14 and Np16.
Np18 cascode_mid pgate vdd vdd pmos_lvt l=60n nfin=2
Np19 cascode cascode cascode_mid vdd pmos_lvt l=20n nfin=1
Rcascode cascode vss {96k*rscale}

* wire loads
Cw1 en_n vss 0.15f
Cw2 nbias vss 0.15f
Cw3 pbias vss 0.15f
Cw4 core_source vss 0.15f
Cw5 kick_top vss 0.15f
Cw6 kick vss 0.15f
Cw7 pgate vss 0.15f
Cw8 vref vss 0.15f
Cw9 vref_foot vss 0.15f
Cw10 replica_up vss 0.15f
Cw11 vref_up vss 0.15f
Cw12 tail vss 0.15f
Cw13 mirror vss 0.15f
Cw14 replica_mid vss 0.15f
Cw15 replica_drain vss 0.15f
Cw16 replica vss 0.15f
Cw17 out_mid vss 0.15f
Cw18 cascode_mid vss 0.15f
Cw19 cascode vss 0.15f
.ends
