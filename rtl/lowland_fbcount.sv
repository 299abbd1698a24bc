`timescale 1ns / 1ps

module lowland_fbcount (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       ref_rst_n,
    input  logic       request,
    output logic       ready,
    output logic       valid,
    output logic [8:0] value
);

    logic [8:0] edges;
    logic [8:0] held;
    logic [1:0] request_sync;
    logic       acknowledge;
    logic       request_toggle;
    logic [1:0] acknowledge_sync;
    logic       acknowledge_seen;
    logic       fb_rst_n;

    // reset release
    lowland_reset_sync fb_reset (
        .clk        (fb),
        .rst_n      (rst_n),
        .sync_rst_n (fb_rst_n)
    );

    // fb domain
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            edges <= '0;
            held <= '0;
            request_sync <= '0;
            acknowledge <= 1'b0;
        end else begin
            edges <= edges + 9'd1;
            request_sync <= {request_sync[0], request_toggle};
            if (request_sync[1] != acknowledge) begin
                held <= edges;
                acknowledge <= request_sync[1];
            end
        end
    end

    // reference domain
    // held is read only after the acknowledge has crossed, so it has been still for at least one reference cycle
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            request_toggle <= 1'b0;
            acknowledge_sync <= '0;
            acknowledge_seen <= 1'b0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            acknowledge_seen <= acknowledge_sync[1];
            if (request && ready)
                request_toggle <= ~request_toggle;
        end
    end

    assign ready = request_toggle == acknowledge_sync[1];
    assign valid = acknowledge_sync[1] != acknowledge_seen;
    assign value = held;

endmodule
