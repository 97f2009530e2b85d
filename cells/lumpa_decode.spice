* ---------------------------------------------------------------------------
* lumpa_decode.spice  MDAC switch decoder with break-before-make
* ---------------------------------------------------------------------------

.subckt lumpa_decode vdd vss hip hin lop lon hl ahi ahib alo alob bhi bhib blo blob

* Each output x comes from its NAND3 (node xn) through one inverter, and its
* complement xb through two, so xb always moves after x. The opposite output
* of a pair waits for xb in its NAND3, which gives the break-before-make.
* Output inverters are 1.5/3 um for about 50 fF of transmission-gate load.
*
* Each internal node of an NMOS stack has a minimum PMOS to vdd, gated like
* the NMOS below it, so the node is driven whenever that NMOS is off. A
* floating node fell to -0.44 V as the comparators reset. The PMOS conducts
* only while the stack is open, so it adds no static current and leaves the
* logic unchanged.

* comparator votes
Xupnna    upn    hip   upnm   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xupnnb    upnm   lop   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xupnpa    upn    hip   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xupnpb    upn    lop   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xupnk     upnm   lop   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xupin     up     upn   vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
Xupip     up     upn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18
Xdnnna    dnn    hin   dnnm   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdnnnb    dnnm   lon   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdnnpa    dnn    hin   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdnnpb    dnn    lon   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdnnk     dnnm   lon   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdnin     dn     dnn   vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
Xdnip     dn     dnn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18

* ahi
Xahigna   ahin   hl    ahigm1 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xahignb   ahigm1 dnn   ahigm2 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xahignc   ahigm2 alob  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xahigpa   ahin   hl    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xahigpb   ahin   dnn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xahigpc   ahin   alob  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xahik1    ahigm1 dnn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xahik2    ahigm2 alob  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xahion    ahi    ahin  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xahiop    ahi    ahin  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
Xahimn    ahim   ahin  vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xahimp    ahim   ahin  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xahicn    ahib   ahim  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xahicp    ahib   ahim  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* alo
Xalogna   alon   hl    alogm1 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xalognb   alogm1 dn    alogm2 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xalognc   alogm2 ahib  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xalogpa   alon   hl    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xalogpb   alon   dn    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xalogpc   alon   ahib  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xalok1    alogm1 dn    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xalok2    alogm2 ahib  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xaloon    alo    alon  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xaloop    alo    alon  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
Xalomn    alom   alon  vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xalomp    alom   alon  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xalocn    alob   alom  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xalocp    alob   alom  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* bhi
Xbhigna   bhin   hl    bhigm1 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xbhignb   bhigm1 up    bhigm2 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xbhignc   bhigm2 blob  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xbhigpa   bhin   hl    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbhigpb   bhin   up    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbhigpc   bhin   blob  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbhik1    bhigm1 up    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xbhik2    bhigm2 blob  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xbhion    bhi    bhin  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xbhiop    bhi    bhin  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
Xbhimn    bhim   bhin  vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xbhimp    bhim   bhin  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbhicn    bhib   bhim  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xbhicp    bhib   bhim  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* blo
Xblogna   blon   hl    blogm1 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xblognb   blogm1 upn   blogm2 vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xblognc   blogm2 bhib  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xblogpa   blon   hl    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xblogpb   blon   upn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xblogpc   blon   bhib  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xblok1    blogm1 upn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xblok2    blogm2 bhib  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xbloon    blo    blon  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xbloop    blo    blon  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
Xblomn    blom   blon  vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xblomp    blom   blon  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xblocn    blob   blom  vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
Xblocp    blob   blom  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

.ends lumpa_decode
