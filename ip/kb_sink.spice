* kb_sink: eight 5 uA sinks, the high-precision wide-swing cascode mirror of Bruschi Fig. 1.2(a).
* Ports: vss pdn nbs vkn isnk0 .. isnk7.
* The input takes 5 uA from kb_ref's PMOS leg into nbs. MA's gate is nbs, the drain of its cascode MC,
* so the input needs one VGS; MC and every MD have their gates on vkn (kb_vkn), so MA and each MB sit
* at the same VDS = VGS(MK) - VGS(MD) and copy 1:1 with no VDS error (eq. 1.13-1.16).
* In PD (pdn high) kb_pd pulls nbs and vkn to vss; the cascode midpoints are pulled to vss here.

* kb_sink_cas: one cascode, 10 parallel fingers of the Vk finger (nfet_01v8 W 1 L 1, as MK).
* 10 fingers per MK finger (kbias.size, docs/sizing.md): with the pin at its 0.4 V edge VDS(MB) = VGS(MK) -
* VGS(MD) = 0.11 V (ff_cold, least overdrive) .. 0.18 V (ss_hot); vdsat 0.06 .. 0.11 V, Vout,min <= 0.29 V;
* drain width 10 um, the least that keeps 10 mV beyond the 50 mV margin (pin capacitance, DR-6).
.subckt kb_sink_cas d g s vss
XF1 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF5 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF6 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF7 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF8 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF9 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kb_sink_cas

* kb_sink_out: one output, MB under its cascode MD, and the PD pull-down of their midpoint.
.subckt kb_sink_out vss pdn nbs vkn out
* MB: mirror unit, W/L 36/2 = 72 um2 (>= 70 um2, DR-4); W/L 18 keeps vdsat at 0.05 .. 0.08 V, so that
* VDS(MB) - vdsat >= 63 mV at every corner with the pin at 0.4 V (kbias.size)
XMB mid nbs vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* MD: cascode, gate on vkn; its drain is the pin, with nothing else on it (DR-6)
XMD out vkn mid vss kb_sink_cas
* MPD: PD pull-down of the midpoint; off in operation (VGS 0, VDS 0.11 .. 0.18 V: pA)
XMPD mid pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kb_sink_out

.subckt kb_sink vss pdn nbs vkn isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
* MA: input unit, the same 36/2 unit as every MB, at the same VDS
XMA xa nbs vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* MC: the input's cascode, the same 10 fingers as MD; its drain nbs is MA's gate (one-VGS input)
XMC nbs vkn xa vss kb_sink_cas
* MPA: PD pull-down of the input midpoint
XMPA xa pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO0 vss pdn nbs vkn isnk0 kb_sink_out
XO1 vss pdn nbs vkn isnk1 kb_sink_out
XO2 vss pdn nbs vkn isnk2 kb_sink_out
XO3 vss pdn nbs vkn isnk3 kb_sink_out
XO4 vss pdn nbs vkn isnk4 kb_sink_out
XO5 vss pdn nbs vkn isnk5 kb_sink_out
XO6 vss pdn nbs vkn isnk6 kb_sink_out
XO7 vss pdn nbs vkn isnk7 kb_sink_out
.ends kb_sink
