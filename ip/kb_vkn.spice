* kb_vkn: the sink bank's cascode-gate (Vk) generator.
* Ports: vss vkn. Fed with 5 uA from the PMOS leg of kb_ref into vkn.
* Bruschi eq. (1.13)-(1.16): VDS(MB) = VGS(MK) - VGS(MD), with MD's threshold raised by the body effect
* (m - 1) VDS(MB). MK is one finger of the very finger that MC and MD are made of (nfet_01v8 W 1 L 1),
* so the threshold term Vt0(MK) - Vt0(MD) is zero in every corner (one model bin); MK carries the full
* 5 uA in one finger where MD spreads it over 10, and kbias.size sets that 1:10 ratio with the largest m
* over the corners (docs/sizing.md).
.subckt kb_vkn vss vkn
* MK: diode, one MD finger at 10x MD's current density; VDS(MB) 0.14 V at tt, 0.11 .. 0.18 V (kbias.size)
XMK vkn vkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kb_vkn
