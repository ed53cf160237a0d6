# Two small cells for the loader, with netlists beside them

[char_nand2]
drive = 2
outputs = { Y = "!(A&B)" }

[char_tie]
role = "tie"
outputs = { HI = "1", LO = "0" }
