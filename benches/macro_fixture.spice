* ---------------------------------------------------------------------------
* macro_fixture.spice  --  whole macro on the board with its crystal
* ---------------------------------------------------------------------------

.include spice/cisvel_analog.spice
.include cisvel_logic.spice
.include spice/cisvel.spice
.include benches/board.spice

* The command bench gives every parameter: the motional current preset ipre,
* the EN step at ten from en0, and the trim code bits trim5 to trim0. EN
* stays high unless the bench gives tlow and thigh.
.param tlow=1 thigh=2

* supply, reference and pins
vdd vdd 0 {vdd}
xref ibias 0 reference
xen en 0 enable tstep={ten} v0={en0} tlow={tlow} thigh={thigh}
xtrim5 trim5 0 drive level={trim5 * vdd}
xtrim4 trim4 0 drive level={trim4 * vdd}
xtrim3 trim3 0 drive level={trim3 * vdd}
xtrim2 trim2 0 drive level={trim2 * vdd}
xtrim1 trim1 0 drive level={trim1 * vdd}
xtrim0 trim0 0 drive level={trim0 * vdd}

* device under test on the board
xdut vdd 0 xi xo ibias en trim5 trim4 trim3 trim2 trim1 trim0 clk rdy cisvel
xboard xi xo 0 board
xarm xi xo xtal_arm ipre={ipre}

* one standard-cell input on each output
xclkload clkb clk vdd 0 sg13g2_inv_1
xrdyload rdyb rdy vdd 0 sg13g2_inv_1

.option method=trap
