* char_tie
.subckt char_tie HI LO VDD VSS
.ends char_tie
