// ==============================================================================
// spinvalve.va   Spin-valve element with Hooge flicker noise
// ==============================================================================
`include "constants.vams"
`include "disciplines.vams"

module spinvalve(p, n);
    inout p, n;
    electrical p, n;

    // Hooge term gamma/Nc, fitted to 0.22 uV/rtHz at 400 Hz with 0.8 mA in
    // 54 Ohm (A Low-Noise Low-Power CMOS Interface for a GMR Biosensor
    // Application, Table 2.2).
    parameter real r0    = 54      from (0:inf);
    parameter real hooge = 1.04e-8 from [0:inf);

    real current;

    analog begin
        current = V(p, n) / r0;
        I(p, n) <+ current;
        I(p, n) <+ white_noise(4 * `P_K * $temperature / r0, "thermal");
        I(p, n) <+ flicker_noise(hooge * current * current, 1, "hooge");
    end
endmodule
