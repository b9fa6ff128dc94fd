Design review: cases that held for the plan
===========================================

Cases raised by a second reading of the plan and the specification. Each was run on the
shortest bench that shows it; each held for the plan as written. All three belong to parts not
built yet, so each stands as a rule in the part's description and a row on ``signoff/pending``.
The answers to the plan's first review (R1-R14) are in ``doc/review.md``. Figures are
schematic, from the runs named.

S1. Input hold at da/db
-----------------------

*Case.* The logic's input budget said only when da/db must be valid (1.0 ns after clk_div rises
at its pin), not how long the old word stays. A baseband register on clk_div may change da/db
about 0.1 ns after that edge, before the logic's own flip-flops are clocked behind their clock
tree. A plain ``set_input_delay 1.0`` also sets the minimum, so timing analysis would report
hold slack that is not there, and a bench that moves data at 1.0 ns would not see it.

*Run.* ``signoff sim benches/char.toml logic_tr --corner tt,ff_hot --at tdata=0``: the
synthesised logic as kit transistors, with da/db changing as clk_div rises at its pin.

*Result.* 0 code errors at tt and ff_hot. That netlist has no clock tree yet, so the case stands
for the routed logic.

*Rule.* da/db may change from 0 ns after clk_div rises at its pin. The flow's SDC states
``set_input_delay -max 1.0`` and ``-min 0.0`` on da/db against clk_div, with a propagated clock
(``rtl/dac_logic.sv`` header; pending row ``flow-input-hold``).

S2. avdd drop between dac_bias and the arrays
---------------------------------------------

*Case.* The reference sources sit in dac_bias and the unit sources in dac_core, sharing vbp.
Any avdd difference between the two blocks moves every unit's V_SG, and with it full scale; the
plan bounded only the spread among unit sources. A capacitance-only extraction cannot show it.

*Run.* ``signoff sim benches/char.toml avdd_drop --corner tt``: both arrays' avdd 1 mV below
dac_bias's.

*Result.* Full scale moves by -0.62 % per mV (the plan's estimate: 0.57 % per mV). Against a
full-scale budget that already sums to 2.7 %, 0.5 mV alone takes it past the 3 % limit.

*Rule.* The core layout feeds dac_bias from the core's avdd mesh, and its script fails when the
reference sources' avdd differs from the unit sources' mean by more than 0.4 mV (pending row
``core-layout-avdd-bias``).

S3. avdd spread in the DNL budget
---------------------------------

*Case.* The plan's 1 mV of avdd spread across unit sources was counted in INL only. At the
major carries (31 to 32: t1; 47 to 48: t2) a 16-unit cell turns on as the 15 binary units turn
off, so a drop between them appears whole as DNL, and the plan's 3-sigma DNL sum then reaches
0.34 LSB against the 0.3 LSB limit.

*Run.* The same bench, with dac_array1 (t1, t2) 1 mV below dac_array2 and dac_bias.

*Result.* DNL at 31 to 32 and 47 to 48 moves by 0.097 LSB per mV.

*Rule.* The DNL budget carries 0.05 LSB for avdd drop and gradient together. The layout script
prints each cell's mean avdd drop and fails when a major carry (15 to 16, 31 to 32, 47 to 48)
exceeds its share (pending row ``core-layout-avdd-carries``).
