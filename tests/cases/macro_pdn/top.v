// Chip top with one capnull macro, for the power grid check
module top (input vin, input en, output vout, output ready);
  capnull channel (.vin(vin), .en(en), .vout(vout), .ready(ready));
endmodule
