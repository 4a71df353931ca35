* A device line with no model
.subckt gl_bare A B
XR A
.ends gl_bare
