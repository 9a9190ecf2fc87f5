`timescale 1ps/1fs
// rxafe: real-number model of the receiver chain, photodiode current in, CML volts out.
//
//   i --> front end (Z_T, zero, pole pair, real pole) --> offset-loop high-pass --> fe_out
//     --> LA1 --> LA2 --> LA3 --> LA4 --> buffer --> OUTP/OUTN
//
// The model samples its pins 32 times a unit interval (every UI_S/32, rounded to the 1 fs
// precision) in its own loop, so a chip simulation only connects the pins. Every parameter but UI_S and SEED must be set by the instance; they
// come from block decks run at one corner (design notes, "Model"). At time 0 the model checks
// them, computes the noise bandwidth of its own linear path and prints one line:
//   rxafe model: enbw_hz = <g> sigma_a = <g> gain_ohm = <g>
module rxafe #(
    parameter real UI_S = 1e-9,      // unit interval, s
    // front end, photodiode current to TIA output (differential volts):
    //   H(s) = FE_ZT_OHM * (1 + s/wz) / ((1 + s/(FE_Q*wp) + s^2/wp^2) * (1 + s/wr))
    parameter real FE_ZT_OHM = 0,    // transimpedance at DC, ohm
    parameter real FE_FZ_HZ = 0,     // zero, Hz; its sign is its side (negative: right half plane)
    parameter real FE_FP_HZ = 0,     // natural frequency of the pole pair, Hz
    parameter real FE_Q = 0,         // quality factor of the pole pair
    parameter real FE_FR_HZ = 0,     // real pole wr/(2 pi), Hz
    parameter real HP_F_HZ = 0,      // offset loop: high-pass corner at the TIA output, Hz
    // limiting stages and buffer: u = L*tanh(A*x/L) into a single pole
    parameter real LA1_GAIN = 0, parameter real LA1_FP_HZ = 0, parameter real LA1_LIM_V = 0,
    parameter real LA2_GAIN = 0, parameter real LA2_FP_HZ = 0, parameter real LA2_LIM_V = 0,
    parameter real LA3_GAIN = 0, parameter real LA3_FP_HZ = 0, parameter real LA3_LIM_V = 0,
    parameter real LA4_GAIN = 0, parameter real LA4_FP_HZ = 0, parameter real LA4_LIM_V = 0,
    parameter real BUF_GAIN = 0, parameter real BUF_FP_HZ = 0, parameter real BUF_LIM_V = 0,
    parameter real BUF_VCM_V = 0,    // output common mode, V
    parameter real IRN_A = -1,       // input-referred noise current, A rms (0: no noise)
    parameter integer SEED = 1       // seed of the noise
) (
    input  real  INP,                // current into INP, A
    input  real  INN,                // current into INN, A; the photocurrent i enters INP and
                                     // leaves by INN (INP = i, INN = -i): i = (INP - INN)/2
    input  logic EN,                 // high: chain on
    output real  OUTP,               // V
    output real  OUTN                // V
);
    localparam integer NUI = 32;     // samples a unit interval
    localparam integer NH = 16384;   // samples of the impulse response summed for the ENBW
    localparam real PI = 3.14159265358979323846;

    real ts;                         // sample interval, s
    real fs;                         // sample rate, Hz
    real step_ps;                    // sample interval in time units (1 ps)

    // Front end, bilinear transform s = (2/ts)(1 - 1/z)/(1 + 1/z) of H(s). The transform
    // maps the analog frequency f to the digital f_d = (fs/pi)*atan(pi*f/fs): at 32 GS/s a
    // feature at 1 GHz lands at 0.9968 GHz, a frequency error of -0.32 %. The DC gain is exact.
    real b0, b1, b2, a1, a2;         // H(z) = (b0 + b1/z + b2/z^2)/(1 + a1/z + a2/z^2)
    real s1, s2;                     // its states, direct form II transposed
    real v_pair;                     // output of the zero and the pole pair, differential volts
    real al_fr;                      // the real pole's alpha = 1 - exp(-2 pi FE_FR_HZ ts)
    real v_fe;                       // TIA output, differential volts

    // Offset loop: a first-order high-pass at the TIA output, lp the low-pass it subtracts.
    real hp_alpha, lp;
    real fe_out;                     // linear signal before the first limiter, differential V

    // LA1..LA4 and the buffer: gain A, limit L, pole coefficient alpha, output y (diff. V).
    real a_la1, l_la1, al_la1, y_la1;
    real a_la2, l_la2, al_la2, y_la2;
    real a_la3, l_la3, al_la3, y_la3;
    real a_la4, l_la4, al_la4, y_la4;
    real a_buf, l_buf, al_buf, y_buf;

    real g;                          // small-signal gain of the chain, ohm
    real enbw;                       // noise bandwidth of the linear path, Hz
    real sigma;                      // noise current a sample, A rms
    real vdd;                        // output level of both pins with the chain off
    integer seed;
    reg ready = 1'b0;                // set once the checks and the ENBW are done
    reg on = 1'b0;                   // chain biased, states at or past their operating point

    task need_positive(input string name, input real value);
        if (!(value > 0.0))
            $fatal(1, "rxafe model: parameter %s = %g must be set and > 0", name, value);
    endtask

    // One sample of the chain for the input current i (A).
    task advance(input real i);
        begin
            // front end: v_fe = H(z) i, direct form II transposed
            v_pair = b0 * i + s1;
            s1 = b1 * i - a1 * v_pair + s2;
            s2 = b2 * i - a2 * v_pair;
            // and its real pole, step-invariant like the stages: v_fe += alpha (v_pair - v_fe)
            v_fe = v_fe + al_fr * (v_pair - v_fe);
            // offset loop: lp += alpha (v_fe - lp); fe_out = v_fe - lp
            lp = lp + hp_alpha * (v_fe - lp);
            fe_out = v_fe - lp;
            // LA1..LA4 and buffer: u = L tanh(A x / L) into a single pole, y += alpha (u - y),
            // step-invariant; with L far above A x (the small-signal path) u = A x. Each
            // stage takes this sample's input, so it leads the analog pole by about half a
            // sample (15.6 ps at 1 Gb/s): the chain's delay, not its shape.
            y_la1 = y_la1 + al_la1 * (l_la1 * $tanh(a_la1 * fe_out / l_la1) - y_la1);
            y_la2 = y_la2 + al_la2 * (l_la2 * $tanh(a_la2 * y_la1 / l_la2) - y_la2);
            y_la3 = y_la3 + al_la3 * (l_la3 * $tanh(a_la3 * y_la2 / l_la3) - y_la3);
            y_la4 = y_la4 + al_la4 * (l_la4 * $tanh(a_la4 * y_la3 / l_la4) - y_la4);
            y_buf = y_buf + al_buf * (l_buf * $tanh(a_buf * y_la4 / l_buf) - y_buf);
        end
    endtask

    // Operating point for a constant input current i: the DC solution of every state, as
    // ngspice starts a transient from its operating point. The front end sits at FE_ZT_OHM*i,
    // the high-pass's low-pass at the same value so fe_out = 0, and every stage at 0. The
    // model has no start-up transient of its own.
    task settle(input real i);
        begin
            v_pair = FE_ZT_OHM * i;
            v_fe = v_pair;
            s2 = b2 * i - a2 * v_pair;
            s1 = b1 * i - a1 * v_pair + s2;
            lp = v_fe;
            fe_out = 0.0;
            y_la1 = 0.0; y_la2 = 0.0; y_la3 = 0.0; y_la4 = 0.0; y_buf = 0.0;
        end
    endtask

    // The limits and the high-pass of the running chain, or (linear = 1) the small-signal path
    // of the noise bandwidth: limits far above any signal, no high-pass.
    task set_path(input reg linear);
        begin
            l_la1 = linear ? 1e100 : LA1_LIM_V;
            l_la2 = linear ? 1e100 : LA2_LIM_V;
            l_la3 = linear ? 1e100 : LA3_LIM_V;
            l_la4 = linear ? 1e100 : LA4_LIM_V;
            l_buf = linear ? 1e100 : BUF_LIM_V;
            hp_alpha = linear ? 0.0 : 1.0 - $exp(-2.0 * PI * HP_F_HZ * ts);
        end
    endtask

    initial begin : setup
        real kb, kz, kp, d0, h2, tail, vh;
        integer n;
        need_positive("UI_S", UI_S);
        need_positive("FE_ZT_OHM", FE_ZT_OHM);
        if (!(FE_FZ_HZ > 0.0 || FE_FZ_HZ < 0.0))
            $fatal(1, "rxafe model: parameter FE_FZ_HZ = %g must be set and nonzero", FE_FZ_HZ);
        need_positive("FE_FP_HZ", FE_FP_HZ);
        need_positive("FE_Q", FE_Q);
        need_positive("FE_FR_HZ", FE_FR_HZ);
        need_positive("HP_F_HZ", HP_F_HZ);
        need_positive("LA1_GAIN", LA1_GAIN);
        need_positive("LA1_FP_HZ", LA1_FP_HZ);
        need_positive("LA1_LIM_V", LA1_LIM_V);
        need_positive("LA2_GAIN", LA2_GAIN);
        need_positive("LA2_FP_HZ", LA2_FP_HZ);
        need_positive("LA2_LIM_V", LA2_LIM_V);
        need_positive("LA3_GAIN", LA3_GAIN);
        need_positive("LA3_FP_HZ", LA3_FP_HZ);
        need_positive("LA3_LIM_V", LA3_LIM_V);
        need_positive("LA4_GAIN", LA4_GAIN);
        need_positive("LA4_FP_HZ", LA4_FP_HZ);
        need_positive("LA4_LIM_V", LA4_LIM_V);
        need_positive("BUF_GAIN", BUF_GAIN);
        need_positive("BUF_FP_HZ", BUF_FP_HZ);
        need_positive("BUF_LIM_V", BUF_LIM_V);
        need_positive("BUF_VCM_V", BUF_VCM_V);
        if (!(IRN_A >= 0.0))
            $fatal(1, "rxafe model: parameter IRN_A = %g must be set and >= 0", IRN_A);

        ts = UI_S / NUI;
        fs = 1.0 / ts;
        step_ps = ts * 1e12;

        // Front end: H(s) with s = kb (1 - 1/z)/(1 + 1/z), kb = 2/ts, times (1 + 1/z)^2.
        kb = 2.0 / ts;
        kz = kb / (2.0 * PI * FE_FZ_HZ);
        kp = kb / (2.0 * PI * FE_FP_HZ);
        d0 = 1.0 + kp / FE_Q + kp * kp;
        b0 = FE_ZT_OHM * (1.0 + kz) / d0;
        b1 = FE_ZT_OHM * 2.0 / d0;
        b2 = FE_ZT_OHM * (1.0 - kz) / d0;
        a1 = (2.0 - 2.0 * kp * kp) / d0;
        a2 = (1.0 - kp / FE_Q + kp * kp) / d0;
        al_fr = 1.0 - $exp(-2.0 * PI * FE_FR_HZ * ts);

        // Stages: gain, and the single pole's alpha = 1 - exp(-2 pi f ts).
        a_la1 = LA1_GAIN; al_la1 = 1.0 - $exp(-2.0 * PI * LA1_FP_HZ * ts);
        a_la2 = LA2_GAIN; al_la2 = 1.0 - $exp(-2.0 * PI * LA2_FP_HZ * ts);
        a_la3 = LA3_GAIN; al_la3 = 1.0 - $exp(-2.0 * PI * LA3_FP_HZ * ts);
        a_la4 = LA4_GAIN; al_la4 = 1.0 - $exp(-2.0 * PI * LA4_FP_HZ * ts);
        a_buf = BUF_GAIN; al_buf = 1.0 - $exp(-2.0 * PI * BUF_FP_HZ * ts);

        // Noise bandwidth of the small-signal path (front end, stages at gain and pole, no
        // high-pass, whose share is about HP_F_HZ/ENBW) from its impulse response h, the
        // output for one ampere in one sample: ENBW = fs sum(h^2) / (2 G^2). White current of
        // sigma = IRN_A sqrt((fs/2)/ENBW) a sample then gives an output rms of
        // sigma sqrt(sum(h^2)) = IRN_A G.
        g = FE_ZT_OHM * LA1_GAIN * LA2_GAIN * LA3_GAIN * LA4_GAIN * BUF_GAIN;
        set_path(1'b1);
        settle(0.0);
        h2 = 0.0;
        tail = 0.0;
        for (n = 0; n < NH; n = n + 1) begin
            advance((n == 0) ? 1.0 : 0.0);
            vh = y_buf * y_buf;
            h2 = h2 + vh;
            if (n >= NH - NH / 4) tail = tail + vh;
        end
        if (!(tail <= 1e-9 * h2))
            $fatal(1, "rxafe model: impulse response not settled in %0d samples (a pole too low)", NH);
        enbw = fs * h2 / (2.0 * g * g);
        sigma = IRN_A * $sqrt((fs / 2.0) / enbw);
        set_path(1'b0);
        settle(0.0);
        seed = SEED;
        // With EN low the chain's bias is off and no load current flows: both outputs sit at
        // VDD. A fully switched CML load drops the whole limit L on one side, so the balanced
        // drop, the common mode's distance below VDD, is L/2: VDD = BUF_VCM_V + BUF_LIM_V/2.
        vdd = BUF_VCM_V + BUF_LIM_V / 2.0;
        $display("rxafe model: enbw_hz = %.9g sigma_a = %.9g gain_ohm = %.9g", enbw, sigma, g);
        // The pins take their time-0 values from the parent first.
        #0 ready = 1'b1;
    end

    // The sample loop: one sample every ts from time 0.
    always begin : sampler
        real i;
        wait (ready);
        // differential input current: the photocurrent enters INP and leaves by INN
        i = (INP - INN) / 2.0;
        if (EN === 1'b1) begin
            // EN high at time 0, or seen high for the first time after being low: start from
            // the operating point of this input
            if (!on) begin
                settle(i);
                on = 1'b1;
            end
            // input-referred noise, sigma a sample
            if (sigma > 0.0) i = i + sigma * ($dist_normal(seed, 0, 1000000) / 1.0e6);
            advance(i);
            // output common mode BUF_VCM_V, differential y of the buffer
            OUTP = BUF_VCM_V + y_buf / 2.0;
            OUTN = BUF_VCM_V - y_buf / 2.0;
        end else begin
            // chain off, its states left as they are until EN rises
            on = 1'b0;
            OUTP = vdd;
            OUTN = vdd;
        end
        #(step_ps);
    end
endmodule
