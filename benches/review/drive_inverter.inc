* ---------------------------------------------------------------------------
* drive_inverter.inc : 0 dBm source into self-biased inverter driver
* ---------------------------------------------------------------------------
*
* The source and the driver supply are ideal. The driver has its own supply
* source, VDDD, so its current can be read apart from the stage.

.param vsrc   = {sqrt(8*100*1m)/2}

.subckt drive_inverter IN_P IN_N OUT_P OUT_N EN ENB VDD VSS
XMSPP   SP       ENB      VDD      VDD      sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XMSPN   SP       ENB      VDD      VDD      sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XMPP    OUT_P    IN_P     SP       VDD      sg13_lv_pmos w=20.0u l=0.13u ng=4 m=1
XMPN    OUT_N    IN_N     SP       VDD      sg13_lv_pmos w=20.0u l=0.13u ng=4 m=1
XMNP    OUT_P    IN_P     SN       VSS      sg13_lv_nmos w=8.0u  l=0.13u ng=4 m=1
XMNN    OUT_N    IN_N     SN       VSS      sg13_lv_nmos w=8.0u  l=0.13u ng=4 m=1
XMSNP   SN       EN       VSS      VSS      sg13_lv_nmos w=16.0u l=0.13u ng=4 m=1
XMSNN   SN       EN       VSS      VSS      sg13_lv_nmos w=16.0u l=0.13u ng=4 m=1
.ends

* source
VSP     SRC_P    0        dc 0  sin(0 {vsrc} {freq} 0 0 0)
VSN     SRC_N    0        dc 0  sin(0 {vsrc} {freq} 0 0 180)
RSP     SRC_P    RFIN_P   50
RSN     SRC_N    RFIN_N   50

* driver, always enabled
VDDD    VDDD     0        {vdd}
XDRV    DI_P DI_N DO_P DO_N VDDD 0 VDDD 0  drive_inverter

* input coupling, 2 pF a side
XCIP    RFIN_P   DI_P     cap_cmim w=36.46u l=36.46u
XCIN    RFIN_N   DI_N     cap_cmim w=36.46u l=36.46u

* feedback, 20 kohm a side
XRDP    DO_P     DI_P     0        rppd     w=0.5u   l=39.1u
XRDN    DO_N     DI_N     0        rppd     w=0.5u   l=39.1u

* gate coupling, 2 pF a side
XCGP    DO_P     G_P      cap_cmim w=36.46u l=36.46u
XCGN    DO_N     G_N      cap_cmim w=36.46u l=36.46u
