// Encoder replay of recorded thermometer words

`timescale 1ps / 1ps

module encoder_replay;

    logic [7:1] t = '0;
    logic       cko = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] d;

    string words_path, codes_path;
    int    words_file, codes_file, count, status;
    logic [7:1] word;

    encoder core (
        .t     (t),
        .cko   (cko),
        .rst_n (rst_n),
        .d     (d)
    );

    // Clock one edge and write the code that it brings out
    task automatic clock_edge(input bit keep);
        #1000 cko = 1'b1;
        #1000 cko = 1'b0;
        if (keep) begin
            if ($isunknown(d)) begin
                $display("encoder_replay: unknown code after word %0d", count);
                $fatal(1);
            end
            $fdisplay(codes_file, "%0d", d);
        end
    endtask

    // Each word is registered at one edge and its code at the next
    initial begin
        if (!$value$plusargs("words=%s", words_path) || !$value$plusargs("codes=%s", codes_path)) begin
            $display("encoder_replay: give +words=FILE and +codes=FILE");
            $fatal(1);
        end
        words_file = $fopen(words_path, "r");
        if (words_file == 0) begin
            $display("encoder_replay: cannot read %s", words_path);
            $fatal(1);
        end
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) begin
            $display("encoder_replay: cannot write %s", codes_path);
            $fatal(1);
        end

        #1000 rst_n = 1'b1;
        count = 0;
        while (!$feof(words_file)) begin
            status = $fscanf(words_file, "%b\n", word);
            if (status != 1) begin
                $display("encoder_replay: line %0d of %s is no 7-bit word", count + 1, words_path);
                $fatal(1);
            end
            t = word;
            clock_edge(count > 0);
            count++;
        end
        clock_edge(count > 0);

        $fclose(codes_file);
        $display("encoder_replay: %0d words", count);
        $finish;
    end

endmodule
