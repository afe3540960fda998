* ---------------------------------------------------------------------------
* drive_divider.inc : 0 dBm source into series-cap gate divider
* ---------------------------------------------------------------------------
*
* The source is ideal: 0.447 V peak open-circuit a side behind 50 ohm, so
* 0 dBm is available into 100 ohm differential.

.param vsrc   = {sqrt(8*100*1m)/2}
.param sdiv   = 23.41u

* source
VSP     SRC_P    0        dc 0  sin(0 {vsrc} {freq} 0 0 0)
VSN     SRC_N    0        dc 0  sin(0 {vsrc} {freq} 0 0 180)
RSP     SRC_P    RFIN_P   50
RSN     SRC_N    RFIN_N   50

* divider caps
XCDP    RFIN_P   G_P      cap_cmim w={sdiv} l={sdiv}
XCDN    RFIN_N   G_N      cap_cmim w={sdiv} l={sdiv}
