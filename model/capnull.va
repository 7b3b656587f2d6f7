//==============================================================================
// capnull.va    Behavioural model of the capnull amplifier core
//==============================================================================

`include "disciplines.vams"

module capnull(vdd, vss, inp, inn, vout);
    inout vdd, vss, inp, inn, vout;
    electrical vdd, vss, inp, inn, vout;
    electrical out1, plate;

    //--------------------------------------------------------------------------
    // Parameters
    //--------------------------------------------------------------------------
    // Every value is measured on one block alone by the model bench, at the
    // corner and operating point of the run.

    parameter real gm1  = 0.5e-3  from (0:inf);     // stage 1 transconductance
    parameter real r1   = 20e6    from (0:inf);     // stage 1 output resistance
    parameter real c1   = 0.5e-12 from (0:inf);     // all of out1 but Cc and cf
    parameter real isl  = 30e-6   from (0:inf);     // tail current, slew limit
    parameter real kcm  = 0       from (-inf:inf);  // gm1 change per volt of input CM, 1/V
    parameter real vicm = 0.425;                    // input CM at which gm1 is taken
    parameter real gm6  = 5e-3    from (0:inf);     // stage 2 transconductance
    parameter real r2   = 20e3    from (0:inf);     // stage 2 output resistance
    parameter real c2   = 0.3e-12 from [0:inf);     // vout, without the load
    parameter real cf   = 50e-15  from [0:inf);     // out1 to vout, Cgd of M6
    parameter real cc   = 1e-12   from (0:inf);     // Miller capacitor
    parameter real rz   = 180     from [0:inf);     // nulling resistor
    parameter real a2   = 0       from (-inf:inf);  // quadratic term of stage 2, 1/V
    parameter real a3   = 0       from (-inf:inf);  // cubic term of stage 2, 1/V^2
    parameter real vmid = 0.85;                     // stage 2 output at out1 = v1q
    parameter real v1q  = 0.6;                      // out1 at the operating point
    parameter real iq   = 0.4e-3  from [0:inf);     // quiescent supply current

    real x, gm;

    analog begin

        //----------------------------------------------------------------------
        // Stage 1
        //----------------------------------------------------------------------
        // The pair steers at most the tail current, so tanh limits the slew
        // to isl/cc. A rising inp pulls out1 down. gm1 follows the input
        // common mode while the tail current does not.

        gm = gm1 * (1 + kcm * ((V(inp, vss) + V(inn, vss)) / 2 - vicm));
        I(out1, vss) <+ isl * tanh(gm * V(inp, inn) / isl);
        I(out1, vss) <+ (V(out1, vss) - v1q) / r1;
        I(out1, vss) <+ c1 * ddt(V(out1, vss));

        //----------------------------------------------------------------------
        // Compensation
        //----------------------------------------------------------------------

        I(out1, plate) <+ V(out1, plate) / rz;
        I(plate, vout) <+ cc * ddt(V(plate, vout));
        I(out1, vout)  <+ cf * ddt(V(out1, vout));

        //----------------------------------------------------------------------
        // Stage 2
        //----------------------------------------------------------------------
        // The static curve of the stage is referred to vout, as its DC
        // transfer is fitted, so a2 and a3 also carry the curvature of gm6.

        x = V(vout, vss) - vmid;
        I(vout, vss) <+ gm6 * (V(out1, vss) - v1q);
        I(vout, vss) <+ (x + a2 * x * x + a3 * x * x * x) / r2;
        I(vout, vss) <+ c2 * ddt(V(vout, vss));

        //----------------------------------------------------------------------
        // Supply
        //----------------------------------------------------------------------

        I(vdd, vss) <+ iq;

    end
endmodule
