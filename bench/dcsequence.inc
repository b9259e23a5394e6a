* ----------------------------------------------------------------------------
* dcsequence.inc  eight DC inputs in the order given
* ----------------------------------------------------------------------------
* The including file sets tclk and v1 to v8 in conversion order. Each input
* changes a quarter conversion before the next track, while the previous
* conversion holds.

.param tconv={16*tclk} tstart={4*tclk+10n}
.param ts2={tstart+tconv-tconv/4} ts3={ts2+tconv} ts4={ts3+tconv} ts5={ts4+tconv}
.param ts6={ts5+tconv} ts7={ts6+tconv} ts8={ts7+tconv}
.csparam tstop_c={tstart+8*tconv+2*tclk}

VINP inps 0 pwl(0 {vcm+v1/2}
+ {ts2} {vcm+v1/2} {ts2+5n} {vcm+v2/2} {ts3} {vcm+v2/2} {ts3+5n} {vcm+v3/2}
+ {ts4} {vcm+v3/2} {ts4+5n} {vcm+v4/2} {ts5} {vcm+v4/2} {ts5+5n} {vcm+v5/2}
+ {ts6} {vcm+v5/2} {ts6+5n} {vcm+v6/2} {ts7} {vcm+v6/2} {ts7+5n} {vcm+v7/2}
+ {ts8} {vcm+v7/2} {ts8+5n} {vcm+v8/2})
VINN inns 0 pwl(0 {vcm-v1/2}
+ {ts2} {vcm-v1/2} {ts2+5n} {vcm-v2/2} {ts3} {vcm-v2/2} {ts3+5n} {vcm-v3/2}
+ {ts4} {vcm-v3/2} {ts4+5n} {vcm-v4/2} {ts5} {vcm-v4/2} {ts5+5n} {vcm-v5/2}
+ {ts6} {vcm-v5/2} {ts6+5n} {vcm-v6/2} {ts7} {vcm-v6/2} {ts7+5n} {vcm-v7/2}
+ {ts8} {vcm-v7/2} {ts8+5n} {vcm-v8/2})
.csparam v1_c={v1} v2_c={v2} v3_c={v3} v4_c={v4} v5_c={v5} v6_c={v6} v7_c={v7} v8_c={v8}
