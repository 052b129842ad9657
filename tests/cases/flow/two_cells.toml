# INV and NAND2 at the nominal supply, for the planted run error
cells = ["INV", "NAND2"]
variants = ["baseline"]
supplies = [1.8]
