// BENCH ONLY: not product logic, never synthesised.
// channel_seq wraps the product logic (adc_ctrl and one code_latch) for ngspice's d_cosim (built
// by vlnggen), with one input vector and five output vectors, and carries the bench's
// conversion sequence, the input selection and the trim search task. vlnggen's shim takes no port
// wider than 64 bits and copies the low half of a 64-bit port into its high half (met here: see
// docs/notes.md), so no port is wider than 32 bits. It orders ports as the model's header lists
// them; the decks' element lists follow that order, each vector MSB first, and benches/channel.py
// keeps the one list that every deck uses.
//
//   i  = {rst_n, clk, comp}                      (element node list [rst_n clk comp])
//   oc = {fin, sel[5:0], ts, hold_rst, trim[5:0], b[2:0]}
//   o0 = t[31:0], o1 = t[63:32], o2 = t[95:64], o3 = t[126:96]
//
// The sequence is read from sequence.hex in the simulator's working folder, 24-bit words:
//   word 0       bit 6: trim search; bits 5:0: the trim code to apply otherwise
//   word 1..N    {tail[3:0], preset[9:0], window[9:0]} of each conversion in order; a zero word
//                ends the list (the last conversion then repeats)
// tail = 0 runs the whole window. tail = 4 to 15 ends the window `tail` codes after the first
// counted decision that reads high (the hit), or at the window's end if that comes first: the
// codes after a hit carry nothing for the code, and a bench pays for every clock it simulates.
// A window of W codes read to its end runs W codes; one ended early runs fewer (printed as run=).
//
// Input selection: sel is the index of the conversion whose input the bench's accumulator model
// applies (the deck maps sel to a voltage). It moves to the next conversion three clocks before
// that conversion's clock 0 (150 ns), while the previous conversion still reads its last three
// codes: its held sample follows the input through the open S1/S2 from the moment it moves, so
// only the readings taken before that count (benches/channel.py, held_reads); the code comes from
// the hit, which a tail of at least 4 codes puts before the move.
// fin rises when the last conversion's result is printed: the deck stops there.
//
// Each conversion result is printed as a line
//   SEQ conv=<k> preset=<p> window=<w> run=<r> code=<c> hit=<0|1>
//
// The trim search (architecture, logic; review R1, R3): conversions 1 and 2 are -0.45 V and
// +0.45 V (ideal codes about 51 and 973) at trim code 32; then
//   code = 32 + round((span/921.6 - 1)/0.125 %),  span = code(+0.45 V) - code(-0.45 V),
// a higher trim code raising the ramp current. A reading at a window's first counted code
// (preset + 3) or with no hit, or a code outside 0 to 63, is a trim miss: it is printed as such and
// never clamped; the trim then stays at 32. The result is printed as a line
//   TRIM lo=<c1> hi=<c2> span=<s> code=<n> miss=<0|1> why=<text>
// and from then on drives the trim pins.
`timescale 1ns / 1ps
module channel_seq (
    input  logic [2:0]   i,
    output logic [17:0]  oc,
    output logic [31:0]  o0,
    output logic [31:0]  o1,
    output logic [31:0]  o2,
    output logic [30:0]  o3
);
    logic rst_n, clk, comp;
    assign {rst_n, clk, comp} = i;

    logic [23:0] seq [0:63];
    logic [5:0]  trim;
    // The trim output shows the code in use from time 0 (the benches hold the servo's trim pins
    // at the run's code with DC levels: the array's unit gate settles in microseconds after a
    // trim change, so the operating point must already have it).
    initial begin
        for (int k = 0; k < 64; k++) seq[k] = 24'd0;
        $readmemh("sequence.hex", seq);
        trim = seq[0][6] ? 6'd32 : seq[0][5:0];
    end

    logic [5:0]  k;            // conversion index (0-based) into words 1..
    logic [9:0]  preset, window;
    logic        ts, hold_rst, start, count_en, last;
    logic [9:0]  count, code;
    logic        hit, done;
    logic [126:0] t;
    logic [2:0]  b;

    // the window given to adc_ctrl: the word's window, cut to `tail` codes after the hit
    logic [3:0]  tail;
    logic [10:0] wlen, wlen_eff;    // codes in the window (1 to 1023): as asked, and as run
    logic        got;               // a counted decision of this conversion read high
    logic [10:0] nh;                // window index of that decision
    logic [10:0] ck;                // clock index within the conversion (0 = clock 0)
    logic        moved;             // sel has moved on for this conversion
    logic [5:0]  sel;
    logic        fin;
    logic        more;              // another conversion follows this one in the list

    assign more = seq[k + 6'd2] != 24'd0 && k != 6'd62;

    always_comb begin
        tail     = seq[k + 6'd1][23:20];
        preset   = seq[k + 6'd1][19:10];
        wlen     = seq[k + 6'd1][9:0] == 10'd0 ? 11'd1023 : {1'b0, seq[k + 6'd1][9:0]};
        wlen_eff = (tail != 4'd0 && got && nh + 11'd1 + 11'(tail) < wlen) ? nh + 11'd1 + 11'(tail) : wlen;
        window   = wlen_eff[9:0];
    end

    adc_ctrl u_ctrl (
        .clk, .rst_n, .preset, .window, .ts, .hold_rst, .start, .count_en, .count, .last, .t, .b);
    code_latch u_code (
        .clk, .rst_n, .start, .comp, .count_en, .count, .last, .code, .hit, .done);

    // trim search state
    logic        searching;
    logic [9:0]  lo, hi;
    logic        lo_edge, hi_edge;

    function automatic logic at_edge(input logic [9:0] c, input logic h, input logic [23:0] w);
        return !h || c == w[19:10] + 10'd3;
    endfunction

    // the hit, the clock index and the input selection of the conversion under way
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            got <= 1'b0; nh <= 11'd0; ck <= 11'd0; moved <= 1'b0; sel <= 6'd0;
        end else if (start) begin       // the edge that ends clock 0
            got <= 1'b0; ck <= 11'd1; moved <= 1'b0;
        end else begin
            ck <= ck + 11'd1;
            if (count_en && comp && !got) begin
                got <= 1'b1;
                nh  <= {1'b0, count - preset};
            end
            // clock 3 + wlen_eff is the next clock 0: move the input at clock wlen_eff, three
            // clocks before it, and never before TS has fallen (clock 2 falling)
            if (!moved && ck >= 11'd3 && ck + 11'd1 >= wlen_eff && more) begin
                moved <= 1'b1;
                sel   <= sel + 6'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k         <= 6'd0;
            fin       <= 1'b0;
            searching <= seq[0][6];
            trim      <= seq[0][6] ? 6'd32 : seq[0][5:0];
            lo <= 10'd0; hi <= 10'd0; lo_edge <= 1'b0; hi_edge <= 1'b0;
        end else if (done) begin
            $display("SEQ conv=%0d preset=%0d window=%0d run=%0d code=%0d hit=%0d",
                     k, seq[k + 6'd1][19:10], seq[k + 6'd1][9:0], wlen_eff, code, hit);
            if (more) k <= k + 6'd1;
            else fin <= 1'b1;
            if (searching && k == 6'd0) begin
                lo      <= code;
                lo_edge <= at_edge(code, hit, seq[1]);
            end
            if (searching && k == 6'd1) begin
                automatic int span  = int'(code) - int'(lo);
                automatic int num   = span * 1000 - 921600;          // (span - 921.6) * 1000
                automatic int delta = num >= 0 ? (num + 576) / 1152 : -((576 - num) / 1152);
                automatic int found = 32 + delta;                    // 0.125 % of 921.6 = 1.152
                automatic logic bad_edge = lo_edge || at_edge(code, hit, seq[2]);
                automatic logic out  = found < 0 || found > 63;
                searching <= 1'b0;
                $display("TRIM lo=%0d hi=%0d span=%0d code=%0d miss=%0d why=%s", lo, code, span,
                         found, bad_edge || out, bad_edge ? "window-edge" : (out ? "out-of-range" : "none"));
                if (!bad_edge && !out) trim <= 6'(found);
            end
        end
    end

    assign o0 = t[31:0];
    assign o1 = t[63:32];
    assign o2 = t[95:64];
    assign o3 = t[126:96];
    assign oc = {fin, sel, ts, hold_rst, trim, b};
endmodule
