v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 100 0 0 {name=TABLE only_toplevel=false value="tcleval(.param fingers=[ara::sizevalue ota tail type])"}
