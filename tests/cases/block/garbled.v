module tmr_counter (enable, count);
  input enable;
  output count
  inv_1 _000_ (.A(enable), .Y(count);
endmodule
