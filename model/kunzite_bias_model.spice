* ============================================================================
* kunzite_bias_model.spice  The macro's pins on the Verilog-A model
* ============================================================================
* Needs model/kunzite_bias.va compiled by openvaf and loaded (osdi or pre_osdi), and one corner's
* .model cards kb_sink_fit, kb_src_fit and kb_supply_fit (model/params/CORNER.spice).
* The trim pins are inputs that the model leaves open: each parameter set holds at the reset code.
.subckt kunzite_bias_model vdd vss pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3
* sinks
NSNK0 isnk0 vdd vss pd kb_sink_fit
NSNK1 isnk1 vdd vss pd kb_sink_fit
NSNK2 isnk2 vdd vss pd kb_sink_fit
NSNK3 isnk3 vdd vss pd kb_sink_fit
NSNK4 isnk4 vdd vss pd kb_sink_fit
NSNK5 isnk5 vdd vss pd kb_sink_fit
NSNK6 isnk6 vdd vss pd kb_sink_fit
NSNK7 isnk7 vdd vss pd kb_sink_fit
* sources
NSRC0 isrc0 vdd vss pd kb_src_fit
NSRC1 isrc1 vdd vss pd kb_src_fit
NSRC2 isrc2 vdd vss pd kb_src_fit
NSRC3 isrc3 vdd vss pd kb_src_fit
* reference, legs and Vk generators
NSUP vdd vss pd kb_supply_fit
.ends kunzite_bias_model
