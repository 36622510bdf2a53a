`include "disciplines.vams"

module flutia_model(in, out, vint, vh, vref, rst, fast);
    inout in, out, vint, vh, vref, rst, fast;
    electrical in, out, vint, vh, vref, rst, fast;
    electrical acq, c2q;

    // integrator and its output limits, relative to vref
    parameter real ci = 100e-15 from (0:inf);
    parameter real cacq = 2e-12 from [0:inf);
    parameter real vint_low = -0.4 from (-inf:0);
    parameter real vint_high = 0.4 from (0:inf);

    // differentiator: zt = rdcd / ci, pole at 1 / (2 pi taud)
    parameter real rdcd = 1e-5 from (0:inf);
    parameter real taud = 4e-7 from [0:inf);

    // h(s) = (c1 / c2) (1 + 1 / (s ra c1)); ra carries the integral path's sign
    parameter real c1 = 50e-15 from (0:inf);
    parameter real c2 = 8.8e-12 from (0:inf);
    parameter real ra = 70e9 exclude 0;
    parameter real ilim_pos = 1 from (0:inf);
    parameter real ilim_neg = 1 from (0:inf);
    parameter real rf = 0.25e6 from (0:inf);
    parameter real rs = 4.9e6 from [0:inf);

    // g_dc with the pedestal: current into in against vh - vh0, zero at vh0
    parameter real gdc1 = -10e-9;
    parameter real gdc2 = 0;
    parameter real vh0 = 0.6;

    // switch control threshold
    parameter real vctl = 0.9;

    // a closed switch and the input's virtual ground are taken as near-ideal
    localparam real rin = 1;
    localparam real gsw = 1e-3;
    localparam real gopen = 1e-15;
    localparam real gclamp = 1e-3;
    localparam real vsoft = 1e-4;
    localparam real rout = 1;

    real iin, u, igdc, v, ilim, ichain, isum, on_rst, on_fast, clamp;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        on_rst = 0.5 * (1 + tanh((V(rst) - vctl) / 0.05));
        on_fast = 0.5 * (1 + tanh((V(fast) - vctl) / 0.05));

        // input held at vref; the sensor's current and g_dc's meet there
        I(in, vref) <+ V(in, vref) / rin;
        iin = V(in, vref) / rin;
        u = V(vh) - vh0;
        igdc = gdc1 * u + gdc2 * u * u;

        // integrator: ci dv/dt = -(iin + igdc), held between its limits
        v = V(vint, vref);
        clamp = gclamp * vsoft * (softplus((v - vint_high) / vsoft) - softplus((vint_low - v) / vsoft));
        I(vint, vref) <+ ddt(ci * v) + iin + igdc + clamp;
        I(vint, vref) <+ gsw * on_rst * v;

        // acquisition capacitor, switched across ci in fast mode
        I(acq, vref) <+ ddt(cacq * V(acq, vref));
        // the open switch keeps a leak, so the capacitor has a dc level
        I(acq, vint) <+ (gsw * on_fast + gopen) * V(acq, vint);

        // differentiator
        I(out, vref) <+ (V(out, vref) + rdcd * ddt(v) + taud * ddt(V(out, vref))) / rout;

        // servo chain into op_h's summing node, current-limited for each sign
        if (v * ra >= 0)
            ilim = ilim_pos;
        else
            ilim = ilim_neg;
        ichain = ilim * tanh(v / (ra * ilim));
        isum = ddt(c1 * v) + ichain + on_fast * v / rf;

        // op_h: c2, with rs in series in fast mode
        I(c2q) <+ ddt(c2 * V(c2q)) - isum;
        V(vh) <+ V(vref) - V(c2q) - on_fast * rs * isum;
    end
endmodule
