// LucidEcho behavioural model; each corner's values come from model/fit.py

`include "constants.vams"
`include "disciplines.vams"

module lucidecho(IN, OUT, VDD, VSS, EN, SEL);
    inout IN, OUT, VDD, VSS, EN, SEL;
    electrical IN, OUT, VDD, VSS, EN, SEL;
    electrical awake, first, second, noise;

    // quiescent level
    parameter real vq_200 = 0.25 from (0:inf);
    parameter real vq_50 = 0.33 from (0:inf);
    // gain without the feedback, open circuit, and its two poles
    parameter real gain_200 = 30.6 from (0:inf);
    parameter real gain_50 = 29.0 from (0:inf);
    parameter real pole1_200 = 4.1e9 from (0:inf);
    parameter real pole2_200 = 1e12 from (0:inf);
    parameter real pole1_50 = 6.2e9 from (0:inf);
    parameter real pole2_50 = 38e9 from (0:inf);
    // shunt feedback from IN to OUT, and the input's capacitance
    parameter real rfb_200 = 2231 from (0:inf);
    parameter real rfb_50 = 559 from (0:inf);
    parameter real cfb_200 = 0.53e-12 from [0:inf);
    parameter real cfb_50 = 0.53e-12 from [0:inf);
    parameter real cin_200 = 2.35e-12 from [0:inf);
    parameter real cin_50 = 3.16e-12 from [0:inf);
    // output impedance of the gain alone, without the feedback
    parameter real rout_200 = 2600 from (0:inf);
    parameter real rout_50 = 801 from (0:inf);
    parameter real cout_200 = 0.5e-12 from [0:inf);
    parameter real cout_50 = 0.4e-12 from [0:inf);
    // the gain's input noise, beside RF's own thermal noise: a voltage in series with the pin
    // (V^2/Hz, and V^2 at 1 Hz over f^exponent) and a current into it (A^2/Hz, A^2 at 1 Hz)
    parameter real vn_white_200 = 1.9e-18 from [0:inf);
    parameter real vn_white_50 = 0.75e-18 from [0:inf);
    parameter real vn_flicker_200 = 0 from [0:inf);
    parameter real vn_flicker_50 = 0 from [0:inf);
    parameter real vn_exponent_200 = 1.0 from (0:inf);
    parameter real vn_exponent_50 = 1.0 from (0:inf);
    parameter real in_white_200 = 0 from [0:inf);
    parameter real in_white_50 = 0 from [0:inf);
    parameter real in_flicker_200 = 0 from [0:inf);
    parameter real in_flicker_50 = 0 from [0:inf);
    parameter real in_exponent_200 = 1.0 from (0:inf);
    parameter real in_exponent_50 = 1.0 from (0:inf);
    // open-circuit swing of the gain above and below Vq
    parameter real up_200 = 1.41 from (0:inf);
    parameter real down_200 = 0.91 from (0:inf);
    parameter real up_50 = 1.62 from (0:inf);
    parameter real down_50 = 1.11 from (0:inf);
    // wake time constant
    parameter real wake_200 = 5.2e-9 from (0:inf);
    parameter real wake_50 = 0.9e-9 from (0:inf);
    // supply current awake and asleep
    parameter real supply_200 = 0.32e-3 from [0:inf);
    parameter real supply_50 = 1.56e-3 from [0:inf);
    parameter real supply_sleep = 0 from [0:inf);
    // transition width of the EN and SEL thresholds
    parameter real logic_width = 0.03 from (0:inf);

    real half, select, enable, vq, gain, tau1, tau2, rfb, cfb, cin, rout, cout;
    real vn_white, vn_flicker, vn_exponent, in_white, in_flicker, in_exponent;
    real up, down, tau_wake, supply;
    real drive, swing;

    analog begin
        // setting and enable, smooth about VDD/2
        half = 0.5*V(VDD, VSS);
        select = 0.5*(1 + tanh((V(SEL, VSS) - half)/logic_width));
        enable = 0.5*(1 + tanh((V(EN, VSS) - half)/logic_width));

        // 200 Ohm values blended towards 50 Ohm
        vq = vq_200 + select*(vq_50 - vq_200);
        gain = gain_200 + select*(gain_50 - gain_200);
        tau1 = 1/(`M_TWO_PI*(pole1_200 + select*(pole1_50 - pole1_200)));
        tau2 = 1/(`M_TWO_PI*(pole2_200 + select*(pole2_50 - pole2_200)));
        rfb = rfb_200 + select*(rfb_50 - rfb_200);
        cfb = cfb_200 + select*(cfb_50 - cfb_200);
        cin = cin_200 + select*(cin_50 - cin_200);
        rout = rout_200 + select*(rout_50 - rout_200);
        cout = cout_200 + select*(cout_50 - cout_200);
        vn_white = vn_white_200 + select*(vn_white_50 - vn_white_200);
        vn_flicker = vn_flicker_200 + select*(vn_flicker_50 - vn_flicker_200);
        vn_exponent = vn_exponent_200 + select*(vn_exponent_50 - vn_exponent_200);
        in_white = in_white_200 + select*(in_white_50 - in_white_200);
        in_flicker = in_flicker_200 + select*(in_flicker_50 - in_flicker_200);
        in_exponent = in_exponent_200 + select*(in_exponent_50 - in_exponent_200);
        up = up_200 + select*(up_50 - up_200);
        down = down_200 + select*(down_50 - down_200);
        tau_wake = wake_200 + select*(wake_50 - wake_200);
        supply = supply_200 + select*(supply_50 - supply_200);

        // wake state: 0 asleep, 1 awake
        I(awake) <+ V(awake) - enable;
        I(awake) <+ ddt(tau_wake*V(awake));

        // match: RF parallel CF from IN to OUT, so the input follows the gain, and the gate
        // capacitance. Asleep, OUT rests at Vq through rout, and IN with it through RF.
        I(IN, OUT) <+ V(IN, OUT)/rfb + ddt(cfb*V(IN, OUT));
        I(IN, VSS) <+ ddt(cin*V(IN, VSS));

        // RF's thermal noise
        I(IN, OUT) <+ white_noise(4*`P_K*$temperature/rfb, "rf");

        // input noise current
        I(IN, VSS) <+ white_noise(in_white, "in_white") + flicker_noise(in_flicker, in_exponent, "in_flicker");

        // input noise voltage across a noiseless 1 Ohm
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(vn_white, "vn_white") + flicker_noise(vn_flicker, vn_exponent, "vn_flicker");

        // inverting gain through two poles, scaled by the wake state
        drive = -gain*V(awake)*(V(IN, VSS) - vq + V(noise));
        I(first) <+ V(first) - drive;
        I(first) <+ ddt(tau1*V(first));
        I(second) <+ V(second) - V(first);
        I(second) <+ ddt(tau2*V(second));

        // output swing limited about Vq, through the gain's own output impedance
        if (V(second) > 0)
            swing = up*tanh(V(second)/up);
        else
            swing = down*tanh(V(second)/down);
        I(OUT, VSS) <+ (V(OUT, VSS) - vq - swing)/rout + ddt(cout*V(OUT, VSS));

        // supply
        I(VDD, VSS) <+ supply_sleep + V(awake)*(supply - supply_sleep);
    end
endmodule
