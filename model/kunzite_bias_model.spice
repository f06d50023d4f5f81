* ============================================================================
* kunzite_bias_model.spice  The macro's pins on the Verilog-A model
* ============================================================================
* Needs model/kunzite_bias.va compiled by openvaf and loaded (osdi or pre_osdi), and one corner's
* .model cards kb_sink_fit, kb_src_fit and kb_supply_fit (model/params/CORNER.spice).
* The trim pins are inputs that the model leaves open: each parameter set holds at the reset code.
* An output is off while its enable pin is below half the supply; the enables draw no current.
.subckt kunzite_bias_model vdd vss pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en
* sinks
NSNK0 isnk0 vdd vss pd isnk0_en kb_sink_fit
NSNK1 isnk1 vdd vss pd isnk1_en kb_sink_fit
NSNK2 isnk2 vdd vss pd isnk2_en kb_sink_fit
NSNK3 isnk3 vdd vss pd isnk3_en kb_sink_fit
NSNK4 isnk4 vdd vss pd isnk4_en kb_sink_fit
NSNK5 isnk5 vdd vss pd isnk5_en kb_sink_fit
NSNK6 isnk6 vdd vss pd isnk6_en kb_sink_fit
NSNK7 isnk7 vdd vss pd isnk7_en kb_sink_fit
* sources
NSRC0 isrc0 vdd vss pd isrc0_en kb_src_fit
NSRC1 isrc1 vdd vss pd isrc1_en kb_src_fit
NSRC2 isrc2 vdd vss pd isrc2_en kb_src_fit
NSRC3 isrc3 vdd vss pd isrc3_en kb_src_fit
* reference, legs and Vk generators
NSUP vdd vss pd kb_supply_fit
.ends kunzite_bias_model
