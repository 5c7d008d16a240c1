KIT = "ihp-sg13g2"
