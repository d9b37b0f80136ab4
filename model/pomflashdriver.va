// Behavioural model of the pomflashdriver programmable-gain driver.

`include "constants.vams"
`include "disciplines.vams"

module pomflashdriver(inp, inn, outp, outn, vcmref, iref, g4, g3, g2, g1, g0, pd, vdd, vss);
    inout inp, inn, outp, outn, vcmref, iref, g4, g3, g2, g1, g0, pd, vdd, vss;
    electrical inp, inn, outp, outn, vcmref, iref, g4, g3, g2, g1, g0, pd, vdd, vss;
    electrical pole1, pole2;

    // GAIN OF EACH CODE (V/V)
parameter real gain0 = 1.0 from (0:inf);
parameter real gain1 = 1.0 from (0:inf);
parameter real gain2 = 1.0 from (0:inf);
parameter real gain3 = 1.0 from (0:inf);
parameter real gain4 = 1.0 from (0:inf);
parameter real gain5 = 1.0 from (0:inf);
parameter real gain6 = 1.0 from (0:inf);
parameter real gain7 = 1.0 from (0:inf);
parameter real gain8 = 1.0 from (0:inf);
parameter real gain9 = 1.0 from (0:inf);
parameter real gain10 = 1.0 from (0:inf);
parameter real gain11 = 1.0 from (0:inf);
parameter real gain12 = 1.0 from (0:inf);
parameter real gain13 = 1.0 from (0:inf);
parameter real gain14 = 1.0 from (0:inf);
parameter real gain15 = 1.0 from (0:inf);
parameter real gain16 = 1.0 from (0:inf);
parameter real gain17 = 1.0 from (0:inf);
parameter real gain18 = 1.0 from (0:inf);
parameter real gain19 = 1.0 from (0:inf);
parameter real gain20 = 1.0 from (0:inf);
parameter real gain21 = 1.0 from (0:inf);
parameter real gain22 = 1.0 from (0:inf);
parameter real gain23 = 1.0 from (0:inf);
parameter real gain24 = 1.0 from (0:inf);
parameter real gain25 = 1.0 from (0:inf);
parameter real gain26 = 1.0 from (0:inf);
parameter real gain27 = 1.0 from (0:inf);
parameter real gain28 = 1.0 from (0:inf);
parameter real gain29 = 1.0 from (0:inf);
parameter real gain30 = 1.0 from (0:inf);
parameter real gain31 = 1.0 from (0:inf);

    // RESPONSE
    parameter real c3 = 0.0;                       // 1/V^2, input referred
    parameter real f1 = 2e9 from (0:inf);          // Hz
    parameter real f2 = 10e9 from (0:inf);         // Hz

    // TERMINALS
    parameter real rin = 1e9 from (0:inf);         // each input to vss
    parameter real cin0 = 2.5e-12 from [0:inf);    // each input to vss at code 0
    parameter real cin31 = 0.85e-12 from [0:inf);  // each input to vss at code 31
    parameter real cinbend = 0.0 from (-1:inf);    // bend of cin against code, 0 for a straight line
    parameter real rout = 5.0 from (0:inf);        // each output, series
    parameter real riref = 5e3 from (0:inf);       // reference current pin to vss
    parameter real vsharp = 0.01 from (0:inf);     // width of the code threshold

    real half, b4, b3, b2, b1, b0, k, gain, asleep, awake, x, y, tau1, tau2, hung, cin;
    integer code;

    analog begin
        // CODE
        // The tanh threshold rounds to exactly 0 or 1 once a pin is some 20 widths off mid-supply.
        half = V(vdd, vss) / 2;
        b4 = 0.5 * (1 + tanh((V(g4, vss) - half) / vsharp));
        b3 = 0.5 * (1 + tanh((V(g3, vss) - half) / vsharp));
        b2 = 0.5 * (1 + tanh((V(g2, vss) - half) / vsharp));
        b1 = 0.5 * (1 + tanh((V(g1, vss) - half) / vsharp));
        b0 = 0.5 * (1 + tanh((V(g0, vss) - half) / vsharp));
        k = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0;
        code = floor(k + 0.5);

        case (code)
            0: gain = gain0;
            1: gain = gain1;
            2: gain = gain2;
            3: gain = gain3;
            4: gain = gain4;
            5: gain = gain5;
            6: gain = gain6;
            7: gain = gain7;
            8: gain = gain8;
            9: gain = gain9;
            10: gain = gain10;
            11: gain = gain11;
            12: gain = gain12;
            13: gain = gain13;
            14: gain = gain14;
            15: gain = gain15;
            16: gain = gain16;
            17: gain = gain17;
            18: gain = gain18;
            19: gain = gain19;
            20: gain = gain20;
            21: gain = gain21;
            22: gain = gain22;
            23: gain = gain23;
            24: gain = gain24;
            25: gain = gain25;
            26: gain = gain26;
            27: gain = gain27;
            28: gain = gain28;
            29: gain = gain29;
            30: gain = gain30;
            31: gain = gain31;
            default: gain = gain31;
        endcase

        // POWER-DOWN
        asleep = 0.5 * (1 + tanh((V(pd, vss) - half) / vsharp));
        awake = 1 - asleep;

        // CUBIC AHEAD OF THE POLES
        x = V(inp, inn);
        y = awake * gain * (x - c3 * x * x * x);

        // TWO REAL POLES
        tau1 = 1 / (`M_TWO_PI * f1);
        tau2 = 1 / (`M_TWO_PI * f2);
        I(pole1) <+ V(pole1) - y;
        I(pole1) <+ ddt(tau1 * V(pole1));
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ ddt(tau2 * V(pole2));

        // OUTPUTS ABOUT VCMREF
        // Each output is a Norton source to vss, so that no signal current flows in vcmref.
        // Power-down hands the same rout over to vdd, which pulls both outputs up.
        I(outp, vss) <+ awake * (V(outp, vss) - V(vcmref, vss) - V(pole2) / 2) / rout;
        I(outn, vss) <+ awake * (V(outn, vss) - V(vcmref, vss) + V(pole2) / 2) / rout;
        I(outp, vdd) <+ asleep * V(outp, vdd) / rout;
        I(outn, vdd) <+ asleep * V(outn, vdd) / rout;

        // INPUT AND BIAS LOADS
        // The attenuator hangs 31 - k equal units on each gate at code k, behind the coupling MIM,
        // so cin rises more slowly than the count of units. It is the capacitance each input shows
        // under differential drive, as benches/cmt.sp measures it, so any capacitance between the
        // two inputs is counted twice and a common-mode drive sees too much.
        hung = (31 - k) / 31;
        cin = cin31 + (cin0 - cin31) * hung * (1 + cinbend) / (1 + cinbend * hung);
        I(inp, vss) <+ V(inp, vss) / rin + ddt(cin * V(inp, vss));
        I(inn, vss) <+ V(inn, vss) / rin + ddt(cin * V(inn, vss));
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
