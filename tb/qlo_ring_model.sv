// Behavioural ring and prescaler: the LO divided by 8, locked at 900 MHz while injected.
`timescale 1fs/1fs

module qlo_ring_model #(
    parameter int SEED = 1
) (
    input  logic [6:0] code,
    input  logic       inj_en,
    output logic       div_clk
);

    localparam real LOCKED_MHZ = 900.0;
    localparam int PRESCALE = 8;

    real f0_mhz = 900.0;            // free-running frequency at code 0
    real step_mhz = 0.0;            // per code
    real drift_mhz = 0.0;           // temperature drift of the free-running ring
    int  half_fs = 4_444_444;       // half period of div_clk now
    time changed_at = 0;            // last change of half_fs

    function automatic real lo_mhz();
        if (inj_en === 1'b1)
            return LOCKED_MHZ;
        return f0_mhz + step_mhz * code + drift_mhz;
    endfunction

    task automatic update();
        int half;
        half = $rtoi(PRESCALE * 0.5e9 / lo_mhz() + 0.5);
        if (half != half_fs) begin
            half_fs = half;
            changed_at = $time;
        end
    endtask

    task automatic set_ring(input real f0, input real step);
        f0_mhz = f0;
        step_mhz = step;
        drift_mhz = 0.0;
        update();
    endtask

    task automatic set_drift(input real drift);
        drift_mhz = drift;
        update();
    endtask

    always @(code or inj_en)
        update();

    // OUTPUT
    // A random first edge sets the counting phase against clk; the period is read at every edge.
    integer seed = SEED;

    initial begin
        div_clk = 1'b0;
        #($unsigned($random(seed)) % (2 * half_fs));
        forever begin
            #(half_fs) div_clk = ~div_clk;
        end
    end

endmodule
