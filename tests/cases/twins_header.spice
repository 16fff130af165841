* corner header
.param sw_rs = 2000
.include twins_models.spice
.include missing_models.spice
