module ascilo_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,
    input  logic [2:0]  state,
    input  logic        locked,
    input  logic        lost_event,
    input  logic        failed,
    input  logic [1:0]  range,
    input  logic [4:0]  coarse,
    input  logic [6:0]  fine,
    input  logic [4:0]  fraction,
    input  logic [5:0]  trim,
    output logic        n10,
    output logic        inj_en,
    output logic        run,
    output logic        manual,
    output logic [4:0]  dly,
    output logic [1:0]  preset_range,
    output logic [4:0]  preset_coarse,
    output logic [6:0]  preset_fine,
    output logic [5:0]  preset_trim,
    output logic [5:0]  count,
    output logic        restart,
    output logic        lost
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] WINDOW = 3'd1;
    localparam logic [2:0] PRESET = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] CODES = 3'd4;
    localparam logic [2:0] CALIBRATION = 3'd5;

    logic write_control;

    assign write_control = write && address == CONTROL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n10 <= 1'b1;
            inj_en <= 1'b1;
            run <= 1'b1;
            manual <= 1'b0;
            dly <= 5'd8;
            preset_range <= 2'd2;
            preset_coarse <= 5'd16;
            preset_fine <= 7'd64;
            preset_trim <= 6'd32;
            count <= 6'd32;
            restart <= 1'b0;
            lost <= 1'b0;
        end else begin
            restart <= write_control;
            if (write_control) begin
                n10 <= write_data[0];
                inj_en <= write_data[1];
                run <= write_data[2];
                manual <= write_data[3];
            end
            if (write && address == WINDOW)
                dly <= write_data[4:0];
            if (write && address == PRESET) begin
                preset_coarse <= write_data[4:0];
                preset_range <= write_data[6:5];
                preset_fine <= write_data[14:8];
                preset_trim <= write_data[21:16];
            end
            if (write && address == CALIBRATION)
                count <= write_data[5:0];

            // lost holds until the next write of control
            if (write_control)
                lost <= 1'b0;
            else if (lost_event)
                lost <= 1'b1;
        end
    end

    // read data is registered, so it is defined from reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= 32'd0;
        end else begin
            case (address)
                CONTROL: read_data <= {28'd0, manual, run, inj_en, n10};
                WINDOW:  read_data <= {27'd0, dly};
                PRESET:  read_data <= {10'd0, preset_trim, 1'b0, preset_fine, 1'b0, preset_range,
                                     preset_coarse};
                STATUS:  read_data <= {25'd0, failed, lost, locked, 1'b0, state};
                CODES:   read_data <= {3'd0, fraction, 2'd0, trim, 1'b0, fine, 1'b0, range, coarse};
                CALIBRATION: read_data <= {26'd0, count};
                default: read_data <= 32'd0;
            endcase
        end
    end

endmodule
