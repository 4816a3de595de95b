//=============================================================================
// yerdar_lna.va  Behavioural model of the Yerdar LNA
//=============================================================================
// Each stage is its measured Y-matrix over its pins, written as
// I = G V + C dV/dt + A W with C = B / (2 pi f0), where W is every pin's
// voltage lagged by the stage's pole, taum dW/dt + W = V. G, B and A are
// fitted to the block runs at 71, 76.5 and 82 GHz. Its transconductance, the
// part of Y(out, in) that Y(in, out) lacks, is taken out of that matrix and
// driven through vsat tanh(v / vsat) instead, so the stage compresses. The
// transconductance lags by the same pole, gm0 / (1 + j w taum), which meets
// Y at f0. Written as gm + C d/dt instead, its negative transcapacitance grew
// without bound and the model rang near 650 GHz in transient. The match
// cell's lines, stubs and coils carry their Q as in the cell, sized at fq.
// Every RF node sits at 0 V, since the model holds no DC operating point.

`include "constants.vams"
`include "disciplines.vams"

module yerdar_lna(rfin, rfout, vdd, vss, ib1, ib2, en);

inout rfin, rfout, vdd, vss, ib1, ib2, en;
electrical rfin, rfout, vdd, vss, ib1, ib2, en;
electrical rfi, e1, c1, vc1, i2, e2, c2, vc2, rfo;
electrical lag1, lag2;
electrical w_rfi, w_e1, w_c1, w_vc1, w_i2, w_e2, w_c2, w_vc2, w_rfo;

branch (rfin, rfi)  input_line;
branch (e1, vss)    emitter_coil;
branch (vc1, c1)    choke1;
branch (c1, i2)     inter_coil;
branch (e2, vss)    emitter2_coil;
branch (vc2, c2)    choke2;
branch (rfo, rfout) output_line;

//-----------------------------------------------------------------------------
// Match cell
//-----------------------------------------------------------------------------
// The card sets every element from the match cell, so these defaults are
// placeholders and hold no design value.
parameter real c_stub_in  = 1f    from (0:inf);
parameter real l_input    = 1p    from (0:inf);
parameter real l_emitter  = 1p    from (0:inf);
parameter real l_choke1   = 1p    from (0:inf);
parameter real l_inter    = 1p    from (0:inf);
parameter real l_emitter2 = 1p    from (0:inf);
parameter real l_choke2   = 1p    from (0:inf);
parameter real l_output   = 1p    from (0:inf);
parameter real c_stub_out = 1f    from (0:inf);
parameter real quality    = 15    from (0:inf);
parameter real fq         = 76.5e9 from (0:inf);
parameter real fcap       = 76.5e9 from (0:inf);

//-----------------------------------------------------------------------------
// Stages, Y-matrix law
//-----------------------------------------------------------------------------
// Stage 1 over (rfi, e1, c1, vc1), stage 2 over (i2, e2, c2, vc2, rfo).
parameter real f0 = 76.5e9 from (0:inf);

parameter real s1_g11 = 0, s1_g12 = 0, s1_g13 = 0, s1_g14 = 0;
parameter real s1_g21 = 0, s1_g22 = 0, s1_g23 = 0, s1_g24 = 0;
parameter real s1_g31 = 0, s1_g32 = 0, s1_g33 = 0, s1_g34 = 0;
parameter real s1_g41 = 0, s1_g42 = 0, s1_g43 = 0, s1_g44 = 0;
parameter real s1_b11 = 0, s1_b12 = 0, s1_b13 = 0, s1_b14 = 0;
parameter real s1_b21 = 0, s1_b22 = 0, s1_b23 = 0, s1_b24 = 0;
parameter real s1_b31 = 0, s1_b32 = 0, s1_b33 = 0, s1_b34 = 0;
parameter real s1_b41 = 0, s1_b42 = 0, s1_b43 = 0, s1_b44 = 0;
parameter real s1_a11 = 0, s1_a12 = 0, s1_a13 = 0, s1_a14 = 0;
parameter real s1_a21 = 0, s1_a22 = 0, s1_a23 = 0, s1_a24 = 0;
parameter real s1_a31 = 0, s1_a32 = 0, s1_a33 = 0, s1_a34 = 0;
parameter real s1_a41 = 0, s1_a42 = 0, s1_a43 = 0, s1_a44 = 0;
parameter real s1_gm0 = 0;
parameter real s1_taum = 1f from (0:inf);
parameter real s1_vsat = 0.1 from (0:inf);

parameter real s2_g11 = 0, s2_g12 = 0, s2_g13 = 0, s2_g14 = 0, s2_g15 = 0;
parameter real s2_g21 = 0, s2_g22 = 0, s2_g23 = 0, s2_g24 = 0, s2_g25 = 0;
parameter real s2_g31 = 0, s2_g32 = 0, s2_g33 = 0, s2_g34 = 0, s2_g35 = 0;
parameter real s2_g41 = 0, s2_g42 = 0, s2_g43 = 0, s2_g44 = 0, s2_g45 = 0;
parameter real s2_g51 = 0, s2_g52 = 0, s2_g53 = 0, s2_g54 = 0, s2_g55 = 0;
parameter real s2_b11 = 0, s2_b12 = 0, s2_b13 = 0, s2_b14 = 0, s2_b15 = 0;
parameter real s2_b21 = 0, s2_b22 = 0, s2_b23 = 0, s2_b24 = 0, s2_b25 = 0;
parameter real s2_b31 = 0, s2_b32 = 0, s2_b33 = 0, s2_b34 = 0, s2_b35 = 0;
parameter real s2_b41 = 0, s2_b42 = 0, s2_b43 = 0, s2_b44 = 0, s2_b45 = 0;
parameter real s2_b51 = 0, s2_b52 = 0, s2_b53 = 0, s2_b54 = 0, s2_b55 = 0;
parameter real s2_a11 = 0, s2_a12 = 0, s2_a13 = 0, s2_a14 = 0, s2_a15 = 0;
parameter real s2_a21 = 0, s2_a22 = 0, s2_a23 = 0, s2_a24 = 0, s2_a25 = 0;
parameter real s2_a31 = 0, s2_a32 = 0, s2_a33 = 0, s2_a34 = 0, s2_a35 = 0;
parameter real s2_a41 = 0, s2_a42 = 0, s2_a43 = 0, s2_a44 = 0, s2_a45 = 0;
parameter real s2_a51 = 0, s2_a52 = 0, s2_a53 = 0, s2_a54 = 0, s2_a55 = 0;
parameter real s2_gm0 = 0;
parameter real s2_taum = 1f from (0:inf);
parameter real s2_vsat = 0.1 from (0:inf);

//-----------------------------------------------------------------------------
// Bias
//-----------------------------------------------------------------------------
parameter real idd_on  = 0     from [0:inf);
parameter real idd_off = 0     from [0:inf);
parameter real r_ib1   = 1k    from (0:inf);
parameter real r_ib2   = 1k    from (0:inf);
parameter real ven_width = 0.1 from (0:inf);

real w0, floss, on;
real r_stub_in, r_input, r_emitter, r_choke1, r_inter, r_emitter2, r_choke2;
real r_output, r_stub_out;
real v_rfi, v_e1, v_c1, v_vc1, v_i2, v_e2, v_c2, v_vc2, v_rfo;
real u_rfi, u_e1, u_c1, u_vc1, u_i2, u_e2, u_c2, u_vc2, u_rfo;
real drive1, drive2;

analog begin
    w0    = 2*`M_PI*f0;
    floss = min(fq, fcap);

    // Q losses at fq
    r_stub_in  = quality/(2*`M_PI*floss*c_stub_in);
    r_input    = 2*`M_PI*floss*l_input/quality;
    r_emitter  = 2*`M_PI*floss*l_emitter/quality;
    r_choke1   = 2*`M_PI*floss*l_choke1/quality;
    r_inter    = 2*`M_PI*floss*l_inter/quality;
    r_emitter2 = 2*`M_PI*floss*l_emitter2/quality;
    r_choke2   = 2*`M_PI*floss*l_choke2/quality;
    r_output   = 2*`M_PI*floss*l_output/quality;
    r_stub_out = quality/(2*`M_PI*floss*c_stub_out);

    // Enable, high above half of VDD
    on = 0.5*(1 + tanh((V(en, vss) - 0.5*V(vdd, vss))/ven_width));

    //-------------------------------------------------------------------------
    // Input stub and line
    //-------------------------------------------------------------------------
    I(rfin, vss)    <+ V(rfin, vss)/r_stub_in + c_stub_in*ddt(V(rfin, vss));
    V(input_line)   <+ r_input*I(input_line) + l_input*ddt(I(input_line));

    //-------------------------------------------------------------------------
    // Coils
    //-------------------------------------------------------------------------
    V(emitter_coil)  <+ r_emitter*I(emitter_coil) + l_emitter*ddt(I(emitter_coil));
    V(choke1)        <+ r_choke1*I(choke1) + l_choke1*ddt(I(choke1));
    V(inter_coil)    <+ r_inter*I(inter_coil) + l_inter*ddt(I(inter_coil));
    V(emitter2_coil) <+ r_emitter2*I(emitter2_coil) + l_emitter2*ddt(I(emitter2_coil));
    V(choke2)        <+ r_choke2*I(choke2) + l_choke2*ddt(I(choke2));

    //-------------------------------------------------------------------------
    // Output line and stub
    //-------------------------------------------------------------------------
    V(output_line)  <+ r_output*I(output_line) + l_output*ddt(I(output_line));
    I(rfout, vss)   <+ V(rfout, vss)/r_stub_out + c_stub_out*ddt(V(rfout, vss));

    //-------------------------------------------------------------------------
    // Stage 1
    //-------------------------------------------------------------------------
    v_rfi = V(rfi, vss);
    v_e1  = V(e1, vss);
    v_c1  = V(c1, vss);
    v_vc1 = V(vc1, vss);

    // pins lagged by the stage's pole, held in volts
    I(w_rfi, vss) <+ V(w_rfi, vss) - v_rfi + s1_taum*ddt(V(w_rfi, vss));
    I(w_e1, vss)  <+ V(w_e1, vss)  - v_e1  + s1_taum*ddt(V(w_e1, vss));
    I(w_c1, vss)  <+ V(w_c1, vss)  - v_c1  + s1_taum*ddt(V(w_c1, vss));
    I(w_vc1, vss) <+ V(w_vc1, vss) - v_vc1 + s1_taum*ddt(V(w_vc1, vss));
    u_rfi = V(w_rfi, vss);
    u_e1  = V(w_e1, vss);
    u_c1  = V(w_c1, vss);
    u_vc1 = V(w_vc1, vss);

    I(rfi, vss) <+ s1_g11*v_rfi + s1_g12*v_e1 + s1_g13*v_c1 + s1_g14*v_vc1
                 + ddt(s1_b11*v_rfi + s1_b12*v_e1 + s1_b13*v_c1 + s1_b14*v_vc1)/w0
                 + s1_a11*u_rfi + s1_a12*u_e1 + s1_a13*u_c1 + s1_a14*u_vc1;
    I(e1, vss)  <+ s1_g21*v_rfi + s1_g22*v_e1 + s1_g23*v_c1 + s1_g24*v_vc1
                 + ddt(s1_b21*v_rfi + s1_b22*v_e1 + s1_b23*v_c1 + s1_b24*v_vc1)/w0
                 + s1_a21*u_rfi + s1_a22*u_e1 + s1_a23*u_c1 + s1_a24*u_vc1;
    I(c1, vss)  <+ s1_g31*v_rfi + s1_g32*v_e1 + s1_g33*v_c1 + s1_g34*v_vc1
                 + ddt(s1_b31*v_rfi + s1_b32*v_e1 + s1_b33*v_c1 + s1_b34*v_vc1)/w0
                 + s1_a31*u_rfi + s1_a32*u_e1 + s1_a33*u_c1 + s1_a34*u_vc1;
    I(vc1, vss) <+ s1_g41*v_rfi + s1_g42*v_e1 + s1_g43*v_c1 + s1_g44*v_vc1
                 + ddt(s1_b41*v_rfi + s1_b42*v_e1 + s1_b43*v_c1 + s1_b44*v_vc1)/w0
                 + s1_a41*u_rfi + s1_a42*u_e1 + s1_a43*u_c1 + s1_a44*u_vc1;

    // drive through tanh, then its pole on lag1, held in volts
    drive1 = on*s1_vsat*tanh((v_rfi - v_e1)/s1_vsat);
    I(lag1, vss) <+ V(lag1, vss) - drive1 + s1_taum*ddt(V(lag1, vss));
    I(c1, e1)    <+ s1_gm0*V(lag1, vss);

    //-------------------------------------------------------------------------
    // Stage 2
    //-------------------------------------------------------------------------
    v_i2  = V(i2, vss);
    v_e2  = V(e2, vss);
    v_c2  = V(c2, vss);
    v_vc2 = V(vc2, vss);
    v_rfo = V(rfo, vss);

    I(w_i2, vss)  <+ V(w_i2, vss)  - v_i2  + s2_taum*ddt(V(w_i2, vss));
    I(w_e2, vss)  <+ V(w_e2, vss)  - v_e2  + s2_taum*ddt(V(w_e2, vss));
    I(w_c2, vss)  <+ V(w_c2, vss)  - v_c2  + s2_taum*ddt(V(w_c2, vss));
    I(w_vc2, vss) <+ V(w_vc2, vss) - v_vc2 + s2_taum*ddt(V(w_vc2, vss));
    I(w_rfo, vss) <+ V(w_rfo, vss) - v_rfo + s2_taum*ddt(V(w_rfo, vss));
    u_i2  = V(w_i2, vss);
    u_e2  = V(w_e2, vss);
    u_c2  = V(w_c2, vss);
    u_vc2 = V(w_vc2, vss);
    u_rfo = V(w_rfo, vss);

    I(i2, vss)  <+ s2_g11*v_i2 + s2_g12*v_e2 + s2_g13*v_c2 + s2_g14*v_vc2 + s2_g15*v_rfo
                 + ddt(s2_b11*v_i2 + s2_b12*v_e2 + s2_b13*v_c2 + s2_b14*v_vc2
                       + s2_b15*v_rfo)/w0
                 + s2_a11*u_i2 + s2_a12*u_e2 + s2_a13*u_c2 + s2_a14*u_vc2 + s2_a15*u_rfo;
    I(e2, vss)  <+ s2_g21*v_i2 + s2_g22*v_e2 + s2_g23*v_c2 + s2_g24*v_vc2 + s2_g25*v_rfo
                 + ddt(s2_b21*v_i2 + s2_b22*v_e2 + s2_b23*v_c2 + s2_b24*v_vc2
                       + s2_b25*v_rfo)/w0
                 + s2_a21*u_i2 + s2_a22*u_e2 + s2_a23*u_c2 + s2_a24*u_vc2 + s2_a25*u_rfo;
    I(c2, vss)  <+ s2_g31*v_i2 + s2_g32*v_e2 + s2_g33*v_c2 + s2_g34*v_vc2 + s2_g35*v_rfo
                 + ddt(s2_b31*v_i2 + s2_b32*v_e2 + s2_b33*v_c2 + s2_b34*v_vc2
                       + s2_b35*v_rfo)/w0
                 + s2_a31*u_i2 + s2_a32*u_e2 + s2_a33*u_c2 + s2_a34*u_vc2 + s2_a35*u_rfo;
    I(vc2, vss) <+ s2_g41*v_i2 + s2_g42*v_e2 + s2_g43*v_c2 + s2_g44*v_vc2 + s2_g45*v_rfo
                 + ddt(s2_b41*v_i2 + s2_b42*v_e2 + s2_b43*v_c2 + s2_b44*v_vc2
                       + s2_b45*v_rfo)/w0
                 + s2_a41*u_i2 + s2_a42*u_e2 + s2_a43*u_c2 + s2_a44*u_vc2 + s2_a45*u_rfo;
    I(rfo, vss) <+ s2_g51*v_i2 + s2_g52*v_e2 + s2_g53*v_c2 + s2_g54*v_vc2 + s2_g55*v_rfo
                 + ddt(s2_b51*v_i2 + s2_b52*v_e2 + s2_b53*v_c2 + s2_b54*v_vc2
                       + s2_b55*v_rfo)/w0
                 + s2_a51*u_i2 + s2_a52*u_e2 + s2_a53*u_c2 + s2_a54*u_vc2 + s2_a55*u_rfo;

    drive2 = on*s2_vsat*tanh((v_i2 - v_e2)/s2_vsat);
    I(lag2, vss) <+ V(lag2, vss) - drive2 + s2_taum*ddt(V(lag2, vss));
    I(c2, e2)    <+ s2_gm0*V(lag2, vss);

    //-------------------------------------------------------------------------
    // Bias pins
    //-------------------------------------------------------------------------
    // EN low opens both IB pins, as the core's pin switches do
    I(vdd, vss) <+ on*idd_on + (1 - on)*idd_off;
    I(ib1, vss) <+ on*V(ib1, vss)/r_ib1;
    I(ib2, vss) <+ on*V(ib2, vss)/r_ib2;
end

endmodule
