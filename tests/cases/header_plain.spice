* a header with no kit models, for the freq bench's tests on stand-ins
.param vdd=1.8
