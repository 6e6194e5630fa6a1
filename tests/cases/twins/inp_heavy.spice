* twin capacitances: a small known netlist
.subckt caetia_core avdd avss inp inn outp outn drvp drvn
X0 o1p inp tail avss sky130_fd_pr__nfet_01v8 w=5 l=0.25
X1 o1n inn tail avss sky130_fd_pr__nfet_01v8 w=5 l=0.25
X2 xladder_p_t1 xladder_n_t1 avss sky130_fd_pr__res_high_po_0p35 l=10
X3 xladder_p_t2 xladder_n_t2 avss sky130_fd_pr__res_high_po_0p35 l=10
X4 xladder_p_t3 xladder_n_t3 avss sky130_fd_pr__res_high_po_0p35 l=10
X5 xladder_p_t4 xladder_n_t4 avss sky130_fd_pr__res_high_po_0p35 l=10
X6 xladder_p_t5 xladder_n_t5 avss sky130_fd_pr__res_high_po_0p35 l=10
X7 xladder_p_t6 xladder_n_t6 avss sky130_fd_pr__res_high_po_0p35 l=10
C0 inp avss 20.5f
C1 inn avss 1e-14
C2 inp outn 0.5f
C3 inn outp 0.5f
C4 outp avss 100f
C5 outn avss 0.1p
C6 drvp avdd 200f
C7 drvn avdd 200f
C8 o1p avss 50f
C9 o1n avss 50f
C10 xladder_p_t1 avss 30f
C11 xladder_n_t1 avss 30f
C12 xladder_p_t2 avss 30f
C13 xladder_n_t2 avss 30f
C14 xladder_p_t3 avss 30f
C15 xladder_n_t3 avss 30f
C16 xladder_p_t4 avss 30f
C17 xladder_n_t4 avss 30f
C18 xladder_p_t5 avss 30f
C19 xladder_n_t5 avss 30f
C20 xladder_p_t6 avss 30f
C21 xladder_n_t6 avss 30f
.ends caetia_core
