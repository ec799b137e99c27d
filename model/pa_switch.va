// =============================================================================
//  pa_switch.va : smooth MOS switch for the class-E stack
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module pa_switch(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    // -------------------------------------------------------------------------
    //  Parameters
    // -------------------------------------------------------------------------
    // channel
    parameter real ron   = 1.0    from (0:inf);     // on-resistance at vgs = von, ohm
    parameter real von   = 1.2    from (0:inf);     // gate-source voltage of ron, V
    parameter real roff  = 1e6    from (0:inf);     // off-resistance, ohm
    parameter real vth   = 0.45;                    // threshold at zero source-bulk, V
    parameter real kbody = 0.0    from [0:inf);     // threshold shift per volt of source-bulk
    parameter real vsub  = 0.05   from (0:inf);     // width of the smooth turn-on, V
    parameter real alpha = 0.5    from (0:inf);     // saturation voltage over overdrive
    parameter real vcrit = 1.0    from (0:inf);     // velocity-saturated limit of it, V
    parameter real lambda = 0.0   from [0:inf);     // channel-length modulation, 1/V

    // drain junction, C(V) = cj0 / (1 + V / phi)^m
    parameter real cj0   = 0.0    from [0:inf);     // F
    parameter real phi   = 0.8    from (0:inf);     // V
    parameter real mj    = 0.4    from (0:1);
    parameter real fc    = 0.5    from (0:1);       // linear below -fc * phi

    // gate charge: overlap of each side, channel split evenly
    parameter real covs  = 0.0    from [0:inf);     // gate-source when off, F
    parameter real covd  = 0.0    from [0:inf);     // gate-drain when off, F
    parameter real cch   = 0.0    from [0:inf);     // whole channel when on, F

    real vds, vgs_eff, vsb_eff, vt, overdrive, vsat, ids;
    real vj, qj, vgs, vgd, qgs, qgd;
    real beta;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        // ---------------------------------------------------------------------
        //  Channel
        // ---------------------------------------------------------------------
        // The lower of drain and source acts as the source, so the switch
        // conducts alike both ways and its current is continuous at vds = 0.
        vds = V(d, s);
        if (vds >= 0.0) begin
            vgs_eff = V(g, s);
            vsb_eff = V(s, b);
        end else begin
            vgs_eff = V(g, d);
            vsb_eff = V(d, b);
        end

        vt = vth + kbody * vsb_eff;
        overdrive = vsub * softplus((vgs_eff - vt) / vsub);
        beta = 1.0 / (ron * vsub * softplus((von - vth) / vsub));
        vsat = alpha * overdrive * vcrit / (alpha * overdrive + vcrit) + 1e-3;
        ids = beta * overdrive * vsat * tanh(vds / vsat) * (1.0 + lambda * abs(vds))
              + vds / roff;
        I(d, s) <+ ids;

        // ---------------------------------------------------------------------
        //  Drain junction
        // ---------------------------------------------------------------------
        vj = V(d, b);
        if (vj > -fc * phi)
            qj = cj0 * phi / (1.0 - mj) * (pow(1.0 + vj / phi, 1.0 - mj) - 1.0);
        else
            qj = cj0 * phi / (1.0 - mj) * (pow(1.0 - fc, 1.0 - mj) - 1.0)
                 + cj0 * pow(1.0 - fc, -mj) * (vj + fc * phi);
        I(d, b) <+ ddt(qj);

        // ---------------------------------------------------------------------
        //  Gate charge
        // ---------------------------------------------------------------------
        vgs = V(g, s);
        vgd = V(g, d);
        qgs = covs * vgs + 0.5 * cch * vsub * softplus((vgs - vt) / vsub);
        qgd = covd * vgd + 0.5 * cch * vsub * softplus((vgd - vt) / vsub);
        I(g, s) <+ ddt(qgs);
        I(g, d) <+ ddt(qgd);
    end
endmodule
