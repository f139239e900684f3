* vt_pgood: rail and replica-bitline detectors
.subckt vt_pgood HDR_OFF LAST VVDD RBL VGOOD RGOOD VDD VSS

* enable, pull-up 0.25 um long because it is off in sleep and a 0.15 um pfet leaks about 50 nA/um
* at ff 85 C, and the same holds for every long pull-up below
XENABLEP enable HDR_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENABLEN enable HDR_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail comparator, a sense-amplifier latch whose reference device (gate on VDD) is
* 1.2x as long as the sense device, so the two currents tie near 0.9 VDD at every corner
* tail wide, so the input pair and not the tail sets the currents
XRAILTAIL railtail raileval VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inputs 0.42 x 2 um, about 6 mV of vt sigma and a transit time well under the decision
XRAILSENSE railsenseside VVDD railtail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILREF railrefside VDD railtail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch, nmos 0.25 um long for matching and pmos minimum for a fast decision
XRAILLATCHNS railgood_b railbad_b railsenseside VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRAILLATCHNR railbad_b railgood_b railrefside VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRAILLATCHPS railgood_b railbad_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRAILLATCHPR railbad_b railgood_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum precharge between evaluations, the tail too because its starting level moves the threshold
XRAILPREGOOD railgood_b raileval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILPREBAD railbad_b raileval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILPRESENSE railsenseside raileval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILPREREF railrefside raileval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILPRETAIL railtail raileval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a low result precharges and evaluates again after the delay
XRAILBADP railbad railbad_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILBADN railbad railbad_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long delay devices so the precharge is complete before the next evaluation
XRAILDELAY1P raildelay1 railbad VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY1N raildelay1 railbad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY2P raildelay2 raildelay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY2N raildelay2 raildelay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY3P raildelay3 raildelay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY3N raildelay3 raildelay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY4P raildelay4 raildelay3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY4N raildelay4 raildelay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY5P railretry_b raildelay4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILDELAY5N railretry_b raildelay4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate while LAST is high, HDR_OFF low and no retry is pending
XRAILEVALBP1 raileval_b LAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILEVALBP2 raileval_b enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILEVALBP3 raileval_b railretry_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILEVALBN1 raileval_b LAST railevalb1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XRAILEVALBN2 railevalb1 enable railevalb2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.0882 pd=1.05 ps=1.05
XRAILEVALBN3 railevalb2 railretry_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
* eval driver for the tail and five precharge gates
XRAILEVALP raileval raileval_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRAILEVALN raileval raileval_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* output, the good side loaded like the bad side
XRAILGOODP railgood railgood_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILGOODN railgood railgood_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILOUTBP1 railout_b railgood VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILOUTBP2 railout_b LAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAILOUTBN1 railout_b railgood railoutb1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XRAILOUTBN2 railoutb1 LAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
* output driver for the controller's gates
XRAILOUTP VGOOD railout_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRAILOUTN VGOOD railout_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica bitline comparator, a sense-amplifier latch whose reference device (gate on VDD) is
* 1.45x as long as the sense device, so the two currents tie near 0.8 VDD at every corner
* tail wide, so the input pair and not the tail sets the currents
XBITTAIL bittail biteval VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inputs 0.42 x 2 um, about 6 mV of vt sigma and a transit time well under the decision
XBITSENSE bitsenseside RBL bittail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITREF bitrefside VDD bittail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch, nmos 0.25 um long for matching and pmos minimum for a fast decision
XBITLATCHNS bitgood_b bitbad_b bitsenseside VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBITLATCHNR bitbad_b bitgood_b bitrefside VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBITLATCHPS bitgood_b bitbad_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBITLATCHPR bitbad_b bitgood_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum precharge between evaluations, the tail too because its starting level moves the threshold
XBITPREGOOD bitgood_b biteval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITPREBAD bitbad_b biteval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITPRESENSE bitsenseside biteval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITPREREF bitrefside biteval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITPRETAIL bittail biteval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a low result precharges and evaluates again after the delay
XBITBADP bitbad bitbad_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITBADN bitbad bitbad_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long delay devices so the precharge is complete before the next evaluation
XBITDELAY1P bitdelay1 bitbad VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY1N bitdelay1 bitbad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY2P bitdelay2 bitdelay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY2N bitdelay2 bitdelay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY3P bitdelay3 bitdelay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY3N bitdelay3 bitdelay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY4P bitdelay4 bitdelay3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY4N bitdelay4 bitdelay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY5P bitretry_b bitdelay4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITDELAY5N bitretry_b bitdelay4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate while LAST is high, HDR_OFF low and no retry is pending
XBITEVALBP1 biteval_b LAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITEVALBP2 biteval_b enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITEVALBP3 biteval_b bitretry_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITEVALBN1 biteval_b LAST bitevalb1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XBITEVALBN2 bitevalb1 enable bitevalb2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.0882 pd=1.05 ps=1.05
XBITEVALBN3 bitevalb2 bitretry_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
* eval driver for the tail and five precharge gates
XBITEVALP biteval biteval_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBITEVALN biteval biteval_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* output, the good side loaded like the bad side
XBITGOODP bitgood bitgood_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITGOODN bitgood bitgood_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITOUTBP1 bitout_b bitgood VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITOUTBP2 bitout_b LAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBITOUTBN1 bitout_b bitgood bitoutb1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XBITOUTBN2 bitoutb1 LAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
* output driver for the controller's gates
XBITOUTP RGOOD bitout_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XBITOUTN RGOOD bitout_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vt_pgood
