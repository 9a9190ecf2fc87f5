`timescale 1ps/1fs
// EN of the model: low from time 0, rising at 2.01 ns with 10 uA already flowing, a step to
// 12 uA at 6.01 ns, low again at 10.01 ns (between the model's samples, every 31.25 ps).
// Prints "at t outp outn fe_out" at fixed times.
// Parameters from rxafe_params.svh (rxmeas/svmodel.py write_params), UI_S = 1 ns.
module rxafe_en_tb;
    `include "rxafe_params.svh"

    real inp = 10e-6;
    real inn = -10e-6;
    logic en = 1'b0;
    wire real outp, outn;

    rxafe #(
        .UI_S(UI_S),
        .FE_ZT_OHM(FE_ZT_OHM), .FE_FZ_HZ(FE_FZ_HZ), .FE_FP_HZ(FE_FP_HZ), .FE_Q(FE_Q), .FE_FR_HZ(FE_FR_HZ),
        .HP_F_HZ(HP_F_HZ),
        .LA1_GAIN(LA1_GAIN), .LA1_FP_HZ(LA1_FP_HZ), .LA1_LIM_V(LA1_LIM_V),
        .LA2_GAIN(LA2_GAIN), .LA2_FP_HZ(LA2_FP_HZ), .LA2_LIM_V(LA2_LIM_V),
        .LA3_GAIN(LA3_GAIN), .LA3_FP_HZ(LA3_FP_HZ), .LA3_LIM_V(LA3_LIM_V),
        .LA4_GAIN(LA4_GAIN), .LA4_FP_HZ(LA4_FP_HZ), .LA4_LIM_V(LA4_LIM_V),
        .BUF_GAIN(BUF_GAIN), .BUF_FP_HZ(BUF_FP_HZ), .BUF_LIM_V(BUF_LIM_V),
        .BUF_VCM_V(BUF_VCM_V), .IRN_A(IRN_A), .SEED(SEED)
    ) dut (
        .INP(inp), .INN(inn), .EN(en), .OUTP(outp), .OUTN(outn)
    );

    task show;
        $display("at %.6e %.9e %.9e %.9e", $realtime * 1e-12, outp, outn, dut.fe_out);
    endtask

    initial begin
        #1000 show;                  // 1 ns: EN low
        #1010 en = 1'b1;             // 2.01 ns: EN rises with 10 uA flowing
        #30 show;                    // 2.04 ns: one sample after the rise
        #1960 show;                  // 4 ns
        #2010 inp = 12e-6;           // 6.01 ns
        inn = -12e-6;
        #990 show;                   // 7 ns: the step has reached the output
        #3010 en = 1'b0;             // 10.01 ns
        #30 show;                    // 10.04 ns: one sample after the fall
        #1000 $finish;
    end
endmodule
