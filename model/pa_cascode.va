`include "constants.vams"
`include "disciplines.vams"

module pa_cascode(VCASC, VDD, POUT, IDD, IPK, VSS);
    input VCASC, VDD;
    output POUT, IDD, IPK;
    inout VSS;
    electrical VCASC, VDD, POUT, IDD, IPK, VSS;

    // CASCODE AND SWITCH
    // names after Table 6.1 of Sira, "CMOS Power Amplifiers for Wireless Communication Systems"
    parameter real vt = 0.8 from (-inf:inf);        // threshold of the cascode, V
    parameter real beta = 1.0 from (0:inf);         // mu C_OX W/L of the cascode, A/V^2
    parameter real n = 1.5 from [1:inf);            // slope factor of the turn-on, extension
    parameter real theta = 1.0 from [0:inf);        // mobility reduction, 1/V
    parameter real rsw = 1.0 from (0:inf);          // on-resistance of the switch, ohm

    // EMPIRICAL MODEL OF THE OUTPUT NETWORK IN THE ON HALF-CYCLE (Section 6.3)
    parameter real veq = 3.0 from (0:inf);          // equivalent supply at vdd0, V
    parameter real rs = 40.0 from (0:inf);          // series resistance, ohm
    parameter real vdd0 = 1.8 from (0:inf);         // supply at which veq holds, V
    parameter real knee = 4.0 from [1:inf);         // exponent of the join of the two regions

    // OUTPUT
    parameter real ratio = 2.0 from (0:inf);        // peak drain current over output current
    parameter real ifeed = 0.0 from [0:inf);        // current of the switch's turn-off kick, A
    parameter real rl = 53.0 from (0:inf);          // class-E load at the drain, ohm
    parameter real etam = 0.8 from (0:1];           // efficiency of the network and match

    real vc, vsupply, x, veff, beff, g, isat, vdd_eq, alpha, shift, disc, headroom, ilimit;
    real ipeak, iout, pout, ron, eta;

    analog begin
        vc = V(VCASC, VSS);
        // kept positive for the simulator's first iteration, which starts from zero
        vsupply = max(V(VDD, VSS), 1e-3);

        // the class-E drain swing, and with it the equivalent supply, scales with the supply
        vdd_eq = veq * vsupply / vdd0;

        // Eq. 6.15, V'_eff = V_casc - V_T. As an extension of the chapter's model, the
        // square law is joined to weak inversion (EKV): V'_eff = 2 n phi_t ln(1 + e^(x/2 n phi_t)).
        x = (vc - vt) / (2 * n * $vt);
        if (x > 40)
            veff = vc - vt;
        else
            veff = 2 * n * $vt * ln(1 + exp(x));

        // Eq. 6.12 and 6.13 with nu = 1 and the field counted from threshold
        beff = beta / (1 + theta * veff);

        // Eq. 6.14 with beta = mu_eff C_OX W/L, rationalised so that it holds at small
        // currents: (1 + g - sqrt(1 + 2g)) / (beta R_sw^2) = beta V'^2 / (1 + g + sqrt(1 + 2g))
        g = beff * rsw * veff;
        isat = beff * veff * veff / (1 + g + sqrt(1 + 2 * g));

        // Eq. 6.9 at the saturation solution: the drain's headroom above V_GS - V_T
        headroom = vdd_eq - isat * rs - veff;
        if (headroom >= 0) begin
            // below the knee the limit is the load line at the edge of saturation, which
            // meets the saturation solution at the knee
            ilimit = (vdd_eq - veff) / rs;
        end else begin
            // Eq. 6.18 and 6.19, with V_DD = V_EQ and R_Load = R_S (Section 6.4.3). The
            // square is a product, since OpenVAF's derivative of pow() is NaN for a
            // negative base.
            alpha = rs * rs - rsw * rsw;
            shift = 1 + veff * (rs + rsw) * beff - rs * vdd_eq * beff;
            disc = alpha * (2 * veff - vdd_eq) * vdd_eq * beff * beff + shift * shift;
            ilimit = (sqrt(max(disc, 1e-30)) + rs * vdd_eq * beff - veff * beff * (rsw + rs) - 1)
                     / (alpha * beff);
        end

        // smooth join of the two regions
        ipeak = pow(pow(isat, -knee) + pow(max(ilimit, 1e-15), -knee), -1 / knee);

        // Eq. 6.1 and 6.2 with the fitted ratio in place of 1.537. As an extension, the
        // switch's falling gate kicks MID below ground through its gate-drain capacitance
        // each period, and the cascode recharges it: near threshold this adds a current of
        // about fixed size, out of phase with the stack's own, so it adds in quadrature.
        iout = sqrt(ipeak * ipeak + ifeed * ifeed) / ratio;
        pout = iout * iout * rl / 2;

        // Eq. 4.40 with the stack's resistance at the peak, times Eq. 4.72's network efficiency
        ron = max(vdd_eq - ipeak * rs, 0) / ipeak;
        eta = etam / (1 + 1.365 * ron / rl);

        // log is the base-10 logarithm in Verilog-A
        V(POUT, VSS) <+ 10 * log(pout * 1e3);
        V(IDD, VSS) <+ pout / (eta * vsupply);
        V(IPK, VSS) <+ ipeak;
    end
endmodule
