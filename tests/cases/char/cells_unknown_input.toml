# Y reads C, which char_nand2.spice does not have

[char_nand2]
outputs = { Y = "!(A&C)" }
