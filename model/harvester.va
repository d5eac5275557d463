// Andante-Harvest behind its board L-match, as DC power into VSTORE and VMON against available power, setting and VSTORE.

`include "disciplines.vams"
`include "constants.vams"

module harvester(PRF, STAGES, VSTORE, VMON, VRF);
    inout PRF, STAGES, VSTORE, VMON, VRF;
    electrical PRF;     // available power at the 50 Ohm port, in dBm as volts
    electrical STAGES;  // 6, 4 or 3, as volts
    electrical VSTORE;
    electrical VMON;
    electrical VRF;     // RF amplitude at the macro's pin, a readout
    electrical amp;

    // BOARD
    parameter real freq = 868e6 from (0:inf);
    parameter real rsource = 50 from (0:inf);
    parameter real lmatch = 67e-9 from (0:inf);
    parameter real qcoil = 30 from (0:inf);
    parameter real cmatch = 0.24e-12 from [0:inf);

    // MAIN CHAIN
    parameter real kpump = 0.85 from (0:inf);     // share of the RF amplitude that reaches a pumped node
    parameter real von = 0.3;                     // diode turn-on
    parameter real rpump = 20e3 from (0:inf);     // pump resistance of one stage
    parameter real cin = 0.25e-12 from [0:inf);   // rectifier input capacitance at RF
    parameter real gshunt6 = 0 from [0:inf);      // shunt loss at RF in each setting
    parameter real gshunt4 = 0 from [0:inf);
    parameter real gshunt3 = 0 from [0:inf);
    parameter real nslope = 1.5 from (0:inf);     // weak-inversion slope of the turn-on tail
    parameter real kthird = 0.6 from [0:inf);     // third harmonic of the chain's peak current, over its fundamental
    parameter real kfirst = 0.1667 from [0:1];    // N1 over VSTORE in six stages

    // MONITOR
    parameter real kmon = 0.9 from (0:inf);       // share of the RF amplitude that a monitor stage pumps
    parameter real ismon = 1e-9 from (0:inf);     // monitor's saturation current
    parameter real nmon = 1.5 from (0:inf);       // weak-inversion slope of the monitor diodes
    parameter real ibias = 5e-9 from [0:inf);     // bias current; the bleed is two copies, two and a half in three stages
    parameter real vbleed = 0.05 from (0:inf);    // bleed copy's saturation voltage

    real omega, pav, vsource, rseries, xseries, bshunt;
    real count, parallel, gshunt, copies, vground;
    real vp, width, overdrive, ichain, iout, jchain, vpeak, ibleed, isupply, jrf, inphase, quadrature, vopen;

    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x > 40 * w)
                softplus = x;
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    analog begin
        // SETTING
        if (V(STAGES) > 5) begin
            count = 6; parallel = 1; gshunt = gshunt6; copies = 2; vground = kfirst * V(VSTORE);
        end else if (V(STAGES) > 3.5) begin
            count = 4; parallel = 1; gshunt = gshunt4; copies = 2; vground = 0;
        end else begin
            count = 3; parallel = 2; gshunt = gshunt3; copies = 2.5; vground = 0;
        end

        // SOURCE AND L-MATCH
        omega = 2 * `M_PI * freq;
        pav = 1e-3 * pow(10, V(PRF) / 10);
        vsource = sqrt(8 * rsource * pav);
        rseries = rsource + omega * lmatch / qcoil;
        xseries = omega * lmatch;
        bshunt = omega * (cmatch + cin);

        // DICKSON CHAIN
        // Each stage lifts by twice the pumped amplitude less two turn-on drops, and the chain's load
        // line runs through count stages of pump resistance. The tail below turn-on follows weak inversion.
        vp = V(amp);
        width = 2 * count * nslope * $vt;
        overdrive = 2 * count * (kpump * vp - von) - V(VSTORE);
        ichain = softplus(overdrive, width) / (count * rpump);
        iout = parallel * ichain;

        // RF CURRENT OF THE CHAIN IN PHASE WITH THE AMPLITUDE
        // A stage passes the load current at the positive and negative peaks of its pumped node, so the
        // chain takes 2 count kpump vp iout from RF.
        jchain = 4 * count * kpump * iout;

        // MONITOR
        // The chain's current pulses at the peaks have a third harmonic, which the shunt capacitance turns
        // into a flattened peak. The monitor rectifies that peak rather than the fundamental, from N1 in six
        // stages, whose first stage steps higher than the rest because its input is VSS. Four diodes in
        // weak inversion between the open-circuit level and VMON carry the bleed, so the output resistance
        // is 4 nmon Vt over the bleed current.
        vpeak = vp - kthird * jchain / (3 * omega * (cmatch + cin));
        ibleed = copies * ibias * tanh(V(VMON) / vbleed);
        vopen = vground + 4 * kmon * vpeak;
        isupply = ismon * (limexp((vopen - V(VMON)) / (4 * nmon * $vt)) - 1);

        // RF CURRENT IN PHASE WITH THE AMPLITUDE
        // The monitor takes 4 kmon vp ibleed, as a two-stage chain.
        jrf = jchain + gshunt * vp + 8 * kmon * ibleed;

        // SOURCE EMF = AMPLITUDE TIMES (1 + ZSERIES YLOAD)
        // The magnitude is even in the amplitude, so the tanh keeps the solution on its positive root.
        inphase = vp * (1 - xseries * bshunt) + rseries * jrf;
        quadrature = vp * rseries * bshunt + xseries * jrf;
        I(amp) <+ tanh(vp / 1e-3) * sqrt(inphase * inphase + quadrature * quadrature) - vsource;

        I(VSTORE) <+ -iout;
        I(VMON) <+ ibleed - isupply;
        V(VRF) <+ vp;
    end
endmodule
