`include "disciplines.vams"
`include "constants.vams"

module wien(VDD, VSS, CLK, IBIAS, TRIM0, TRIM1, TRIM2, TRIM3, VOUT);
    inout VDD, VSS, CLK, IBIAS, TRIM0, TRIM1, TRIM2, TRIM3, VOUT;
    electrical VDD, VSS, CLK, IBIAS, TRIM0, TRIM1, TRIM2, TRIM3, VOUT;

    // TRIM0 is the LSB. The trim is four scalar pins because OpenVAF hands a bus to ngspice
    // index 0 first, the reverse of the MSB-first order of a Verilog port list.
    electrical phase;   // cycles of the output since the bias came up, as a voltage

    // CAPACITOR LAW
    // Defaults are brucell.sizing.mim at the nom corner: U = mim.capacitance(10),
    // Ut = mim.capacitance(mim.TRIM_SIDE) with 4.39 um, and C1 = 10 U.
    parameter real unit = 206.045e-15 from (0:inf);
    parameter real trim_unit = 41.2232e-15 from (0:inf);
    parameter real c1 = 2060.45e-15 from (0:inf);
    parameter real period = 10e-6 from (0:inf);     // clock T

    // BIAS PIN
    // IBIAS sinks the platform's current at the voltage of the cell's bias diode (0.554 V at 1 uA, tt, 27 C).
    // The pin is a resistor to VSS, so it sits there only near the nominal current.
    parameter real ibias = 1e-6 from (0:inf);
    parameter real vbias = 0.554 from (0:inf);

    // BLOCK
    parameter real f0_offset = 0.0 from (-1:inf);
    parameter real vpp = 0.4 from [0:inf);
    parameter real vsmooth = 10e-3 from (0:inf);    // width of the logic thresholds
    parameter real treset = 1e-6 from (0:inf);      // phase decay while the bias is off
    parameter real points = 200 from [20:inf);      // least time steps a cycle

    real vcm, bias, run, code, c2, x, f0;

    analog begin
        vcm = (V(VDD) + V(VSS)) / 2;

        // The block runs only on more than half its bias current, since its OTAs are off without it.
        bias = V(IBIAS, VSS) * ibias / vbias;
        I(IBIAS, VSS) <+ bias;
        run = 0.5 * (1 + tanh((bias - ibias / 2) / (ibias / 200)));

        // logic inputs against the midpoint of the supplies
        code = 0.5 * (1 + tanh((V(TRIM0) - vcm) / vsmooth))
             + 1.0 * (1 + tanh((V(TRIM1) - vcm) / vsmooth))
             + 2.0 * (1 + tanh((V(TRIM2) - vcm) / vsmooth))
             + 4.0 * (1 + tanh((V(TRIM3) - vcm) / vsmooth));

        // LDI pair
        c2 = 8 * unit + 2 * trim_unit + code * trim_unit;
        x = sqrt(unit / c1 * unit / c2);
        f0 = 2 * asin(x / 2) / (2 * `M_PI * period) * (1 + f0_offset);

        // Phase in cycles. The 1 nF scale puts the node's currents in the uA range, far above abstol.
        // At the operating point the phase is held at zero, since a constant rate has no DC solution.
        if (analysis("static"))
            I(phase) <+ 1e-9 * V(phase);
        else
            I(phase) <+ 1e-9 * (ddt(V(phase)) - run * f0 + (1 - run) * V(phase) / treset);
        $bound_step(1 / (points * f0));

        // The output is continuous, not held from clock to clock, and CLK is not read.
        V(VOUT) <+ vcm + run * vpp / 2 * sin(2 * `M_PI * V(phase));
    end
endmodule
