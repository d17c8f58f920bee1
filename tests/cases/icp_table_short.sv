// icp table with entries missing: the reader must refuse it
module short_table;
    function automatic logic [4:0] icp_table(input logic [2:0] code, input logic [1:0] b,
                                             input logic h);
        case ({code, b, h})
            {3'd0, 2'd0, 1'b0}: icp_table = 5'd16;
            {3'd0, 2'd0, 1'b1}: icp_table = 5'd31;
            default: icp_table = 5'd1;
        endcase
    endfunction
endmodule
