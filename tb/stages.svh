// Stage count from the ladder's series links

function automatic int stages(input logic [3:1] links);
  case (links)
    3'b000: return 1;
    3'b010: return 2;
    3'b101: return 3;
    3'b111: return 4;
    default: return 0;
  endcase
endfunction
