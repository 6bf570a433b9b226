`timescale 1ns/1ps

module model_droop;

    logic en_bias = 1'b0;
    logic str = 1'b0;
    logic store = 1'b0;
    logic en = 1'b0;
    logic buf_en;
    real tail_current, held_voltage;
    string path;
    integer file;

    assign buf_en = en | store;

    pomba_model model (.en_bias, .str, .buf_en, .en, .tail_current, .held_voltage);

    // the droop testbench's sequence: count 123 at 200 ns and again a cycle later
    // edges fall between the 0.5 ns samples, so each sampled crossing lies on its edge
    initial begin
        #200.25 en_bias = 1'b1;
        #2750 en_bias = 1'b0;
        #61250 en_bias = 1'b1;
    end

    initial begin
        #1450.25 store = 1'b1;
        #1500 store = 1'b0;
        #62500 store = 1'b1;
    end

    initial begin
        #1700.25 str = 1'b1;
        #1000 str = 1'b0;
        #63000 str = 1'b1;
    end

    initial begin
        #300.25;
        forever begin
            en = 1'b1;
            #25 en = 1'b0;
            #475;
        end
    end

    // waveform in the layout that ngspice's wrdata gives the droop measurement
    initial begin
        if (!$value$plusargs("waveform=%s", path))
            $fatal(1, "model_droop: +waveform is missing");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_droop: cannot write %s", path);
        $fdisplay(file, "time en str i_tail vhold i_mrep");
        forever begin
            #0.5 $fdisplay(file, "%.8e %0d %0d %.9e %.9e %.9e", $realtime * 1e-9, en, str, tail_current, held_voltage,
                           model.replica(held_voltage));
            if ($realtime >= 65800.0) begin
                $fclose(file);
                $finish;
            end
        end
    end

endmodule
