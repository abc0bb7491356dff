generator = "hfo template (src/template/)"
kit = "ihp-sg13g2"
