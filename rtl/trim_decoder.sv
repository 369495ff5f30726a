// Reservoir bank word of the FIDA for each TRIM code.
module trim_decoder (
  input  logic [3:0] trim,
  output logic [5:0] bank     // bits of 2, 4, 9, 15, 31 and 49 units, bit 0 first
);

  // G flattens as the reservoir grows, so the reservoir steps widen from under 5 % near
  // code 0 to 24 % at code 15. The words were picked from the extracted FIDA's gain for all
  // 64 words at three corners. The fixed part is 33 units.
  always_comb begin
    unique case (trim)
      4'd0:  bank = 6'b000000;  // 33 units
      4'd1:  bank = 6'b000001;  // 35
      4'd2:  bank = 6'b000010;  // 37
      4'd3:  bank = 6'b000011;  // 39
      4'd4:  bank = 6'b000100;  // 42
      4'd5:  bank = 6'b000101;  // 44
      4'd6:  bank = 6'b000110;  // 46
      4'd7:  bank = 6'b001000;  // 48
      4'd8:  bank = 6'b001010;  // 52
      4'd9:  bank = 6'b001101;  // 59
      4'd10: bank = 6'b010001;  // 66
      4'd11: bank = 6'b010100;  // 73
      4'd12: bank = 6'b100000;  // 82
      4'd13: bank = 6'b100110;  // 95
      4'd14: bank = 6'b110001;  // 115
      4'd15: bank = 6'b111111;  // 143
    endcase
  end

endmodule
