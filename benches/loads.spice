* ============================================================================
* loads.spice  Cascoded input stages that load the outputs
* ============================================================================
* Output loads: the cascoded input stage that each output feeds on the biopotential front-end.
* A load's rail is its own bench source carrying the supply waveform (sinks) or the ground (sources);
* bodies sit on the load's own rail, so a rail below ground forward-biases nothing (DR-8).

* kb_load_sink: PMOS self-cascoded diode input (the input of a PMOS cascode mirror), pulled on by a sink.
* Pin = rail - VSG(MLA); MLB (lvt) holds MLA at VSD = VSG(MLA) - VSG(MLB), saturated.
.subckt kb_load_sink rail pin
XMLA m pin rail rail sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLB pin pin m rail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cw_m m rail 5f
.ends kb_load_sink

* kb_load_src: NMOS self-cascoded diode input, fed by a source. Pin = rail + VGS(MLA).
.subckt kb_load_src rail pin
XMLA m pin rail rail sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB pin pin m rail sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_m m rail 5f
.ends kb_load_src
