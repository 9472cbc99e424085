// Behavioural two-port of lna60 around 60 GHz, with parameters fitted by rfmeasure.model_fit
`include "disciplines.vams"
`include "constants.vams"

module lna60_model(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;

    // input port
    parameter real gin = 20e-3 from [0:inf);           // S
    parameter real cin = 0 from [0:inf);               // F
    parameter real lin = 1e-9 from (0:inf);            // H

    // output port
    parameter real gout = 20e-3 from [0:inf);          // S
    parameter real cout = 0 from [0:inf);              // F
    parameter real lout = 1e-9 from (0:inf);           // H

    // forward transadmittance and cubic term
    parameter real gm = 0.1 from (-inf:inf);           // S
    parameter real cm = 0 from (-inf:inf);             // F
    parameter real g3 = 0 from (-inf:inf);             // A/V^3

    // reverse transadmittance
    parameter real gr = 0 from (-inf:inf);             // S
    parameter real cr = 0 from (-inf:inf);             // F

    // noise current densities at the ports
    parameter real nin = 0 from [0:inf);               // A^2/Hz
    parameter real nout = 0 from [0:inf);              // A^2/Hz

    branch (in, gnd) input_coil;
    branch (out, gnd) output_coil;

    real vin, vout;

    analog begin
        vin = V(in, gnd);
        vout = V(out, gnd);

        // port admittances
        I(in, gnd) <+ gin * vin + ddt(cin * vin);
        V(input_coil) <+ lin * ddt(I(input_coil));
        I(out, gnd) <+ gout * vout + ddt(cout * vout);
        V(output_coil) <+ lout * ddt(I(output_coil));

        // Both terms are currents drawn from the port's node, so y21 = gm + j w cm
        // and y12 = gr + j w cr as the fit takes them from the circuit's Y-matrix.
        I(out, gnd) <+ gm * vin - g3 * vin * vin * vin + ddt(cm * vin);
        I(in, gnd) <+ gr * vout + ddt(cr * vout);

        // port noise
        I(in, gnd) <+ white_noise(nin, "input");
        I(out, gnd) <+ white_noise(nout, "output");
    end
endmodule
