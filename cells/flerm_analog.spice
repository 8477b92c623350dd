.subckt flerm_analog VDD VSS EN IBIAS RFP RFN LOP LON CLK OAP OAN OUTP OUTN CMS CMG
+ D0 D1 D2 D3 D4 D5 HALF CMP RDY
xbias VDD VSS EN IBIAS RDY NB PB PRE PQ flerm_bias
xgm VDD VSS RFP RFN XP XN CMS CMG NB PB PRE PQ flerm_gm
xlo VDD VSS EN LOP LON LO LOB flerm_lo
xcore VDD VSS XP XN LO LOB SUMP SUMN OAP OAN OUTP OUTN NB PB flerm_core
xdac VDD VSS EN D0 D1 D2 D3 D4 D5 HALF SUMP SUMN NB PB IBIAS flerm_dac
* comparator powered from rdy, so its preamplifier has settled before the first decision
* rdy is low whenever en is low
xcomp VDD VSS RDY CLK OUTP OUTN CMP NB PB flerm_comp
.ends flerm_analog
