// ==============================================================================
// ophrys_core.v  Pins of the LNA core, for the chip's top netlist
// ==============================================================================

// The ports follow the .subckt line of ophrys_core.spice. The core is analog,
// so the module has no behaviour: the RF pins carry the differential signal,
// the control pins are static CMOS levels at vdd.
module ophrys_core (
    input  wire inp,
    input  wire inn,
    output wire outp,
    output wire outn,
    input  wire hg,
    input  wire pd,
    input  wire code3,
    input  wire code2,
    input  wire code1,
    input  wire code0,
    input  wire trim2,
    input  wire trim1,
    input  wire trim0,
    inout  wire vdd,
    inout  wire vss
);
endmodule
