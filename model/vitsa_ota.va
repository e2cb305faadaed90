`include "constants.vams"
`include "disciplines.vams"

module vitsa_ota_model(inp, inn, outp, outn, vocm, vss);
    inout inp, inn, outp, outn, vocm, vss;
    electrical inp, inn, outp, outn, vocm, vss;
    electrical first, second;

    // PARAMETERS
    parameter real a0 = 1400 from (0:inf);             // V/V, DC differential gain
    parameter real fp1 = 40e3 from (0:inf);            // Hz, first pole
    parameter real fp2 = 150e6 from (0:inf);           // Hz, second pole
    parameter real fz = 1e12 exclude 0;                // Hz, nulling zero, positive in the right half plane
    parameter real vos = 0;                            // V, input offset
    parameter real en = 10e-9 from [0:inf);            // V/rtHz, white input noise density
    parameter real fcorner = 30e3 from [0:inf);        // Hz, flicker corner of the input noise
    parameter real rout = 10 from (0:inf);             // Ohm, each output

    // The first-pole node carries the output swing rather than the input swing, because
    // gm * r1 = a0. The second-pole node follows it at unit gain.
    localparam real gm = 1e-3;                         // S
    localparam real r1 = a0 / gm;                      // Ohm
    localparam real c1 = 1 / (`M_TWO_PI * fp1 * r1);   // F
    localparam real tau2 = 1 / (`M_TWO_PI * fp2);      // s
    localparam real tauz = 1 / (`M_TWO_PI * fz);       // s, signed with fz

    real vin, vod;

    analog begin
        vin = V(inp, inn) + vos;

        // FIRST POLE
        I(first, vss) <+ -gm * vin;
        I(first, vss) <+ V(first, vss) / r1 + c1 * ddt(V(first, vss));

        // INPUT NOISE
        // Injected as a current beside gm * vin, so it is referred to the input exactly.
        I(first, vss) <+ white_noise(gm * gm * en * en, "white");
        I(first, vss) <+ flicker_noise(gm * gm * en * en * fcorner, 1, "flicker");

        // SECOND POLE
        I(second, vss) <+ gm * (V(second, vss) - V(first, vss)) + gm * tau2 * ddt(V(second, vss));

        // ZERO AND OUTPUTS
        vod = V(second, vss) - tauz * ddt(V(second, vss));
        I(outp, vss) <+ (V(outp, vss) - V(vocm, vss) - vod / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) - V(vocm, vss) + vod / 2) / rout;
    end
endmodule
