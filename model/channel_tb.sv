`timescale 1ns / 1ps

`ifndef PARAMETERS
`define PARAMETERS "channel_params.svh"
`endif

module channel_tb;

    `include `PARAMETERS

    localparam real STEP_NS = 10.0;
    localparam real PI = 3.14159265358979;

    real inp, inn, vref, vdd;
    real out, lp, bp;

    channel #(
        .STEP_NS(STEP_NS), .GAIN(GAIN), .OFFSET(OFFSET), .CM_GAIN(CM_GAIN), .F0(F0), .Q(Q),
        .FILTER_GAIN(FILTER_GAIN), .FILTER_OFFSET(FILTER_OFFSET), .BUFFER_GAIN(BUFFER_GAIN),
        .BUFFER_OFFSET(BUFFER_OFFSET), .A2(A2), .A3(A3), .Z_HEADROOM_LOW(Z_HEADROOM_LOW),
        .Z_HEADROOM_HIGH(Z_HEADROOM_HIGH), .Z_KNEE_LOW(Z_KNEE_LOW), .Z_KNEE_HIGH(Z_KNEE_HIGH), .X_HEADROOM_LOW(X_HEADROOM_LOW),
        .X_HEADROOM_HIGH(X_HEADROOM_HIGH), .X_KNEE_LOW(X_KNEE_LOW), .X_KNEE_HIGH(X_KNEE_HIGH)
    ) dut (
        .INP(inp), .INN(inn), .VREF(vref), .VDD(vdd), .OUT(out), .LP(lp), .BP(bp)
    );

    string test, output_path;
    integer file;
    real amplitude, frequency, common;
    integer settle, record, every, step;
    real lowest, highest;

    initial begin
        if (!$value$plusargs("test=%s", test)) test = "sine";
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.06;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 10.0e3;
        if (!$value$plusargs("common=%f", common)) common = 0.0;
        if (!$value$plusargs("settle=%d", settle)) settle = 20000;
        if (!$value$plusargs("record=%d", record)) record = 40000;
        if (!$value$plusargs("every=%d", every)) every = 50;
        if (!$value$plusargs("output=%s", output_path)) output_path = "record.txt";
        file = $fopen(output_path, "w");
        if (file == 0) begin
            $display("error: cannot open %s", output_path);
            $finish(1);
        end
        vref = vdd / 2.0;
        inp = vref + common;
        inn = vref + common;

        // inputs change half a step away from the model's own steps
        #(STEP_NS / 2.0);
        for (step = 0; step < settle + record; step = step + 1) begin
            if (test == "sine") begin
                inp = vref + common + amplitude / 2.0 * $sin(2.0 * PI * frequency * step * STEP_NS * 1.0e-9);
                inn = vref + common - amplitude / 2.0 * $sin(2.0 * PI * frequency * step * STEP_NS * 1.0e-9);
            end else if (test == "step") begin
                // the first recorded sample precedes the step
                inp = vref + common + (step > settle ? amplitude / 2.0 : 0.0);
                inn = vref + common - (step > settle ? amplitude / 2.0 : 0.0);
            end else begin
                $display("error: unknown test %s", test);
                $finish(1);
            end
            #(STEP_NS);
            if (step == settle) begin
                lowest = out;
                highest = out;
            end
            if (step >= settle) begin
                lowest = out < lowest ? out : lowest;
                highest = out > highest ? out : highest;
            end
            if (step >= settle && (step - settle) % every == 0)
                $fdisplay(file, "%0d %.12e %.12e %.12e", step - settle, out - vref, lp - vref, bp - vref);
        end
        $fclose(file);
        $display("%s test at %.3f V: OUT from %.4f V to %.4f V over %0d recorded steps", test, vdd, lowest, highest,
                 record);
        $finish;
    end

endmodule
