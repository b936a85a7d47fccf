* corner header without the kit, for the model bench's failure tests
.temp 27
.param vdd=3.3
