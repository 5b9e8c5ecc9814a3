.include bias.spice
.include ea.spice
.include comp.spice
.include pass.spice
.include divider.spice
.include tgate.spice
.include lshift.spice
.include polrail.spice
