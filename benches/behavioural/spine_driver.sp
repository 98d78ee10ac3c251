* Spine driver stand-in

.subckt spine_driver inp inn gate_en spine vdd vss
Bout drive vss v = 0.35 * (1 + tanh(30 * (v(inp) - v(inn)))) * (v(gate_en) > 0.35 ? 1 : 0)
Rout drive spine 50
.ends
