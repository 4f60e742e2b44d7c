(DELAYFILE
// Written by sta/time_chain.tcl (OpenSTA write_sdf) for clock_gate_chain with kavth_sc_hd__tt_025C_1v80_dvth_p30, run by kavth chains; regenerate it that way, never edit.
 (SDFVERSION "3.0")
 (DESIGN "clock_gate_chain")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "clock_gate_chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in xinv/A (0.000000::0.000000))
    (INTERCONNECT xinv/Y xstart/A (0.000000::0.000000))
    (INTERCONNECT xstage1/GCLK xstage2/CLK (0.000000::0.000000))
    (INTERCONNECT xstage10/GCLK xstage11/CLK (0.000000::0.000000))
    (INTERCONNECT xstage11/GCLK xload/A (0.000000::0.000000))
    (INTERCONNECT xstage11/GCLK n11 (0.000000::0.000000))
    (INTERCONNECT xstage2/GCLK xstage3/CLK (0.000000::0.000000))
    (INTERCONNECT xstage3/GCLK xstage4/CLK (0.000000::0.000000))
    (INTERCONNECT xstage4/GCLK xstage5/CLK (0.000000::0.000000))
    (INTERCONNECT xstage5/GCLK xstage6/CLK (0.000000::0.000000))
    (INTERCONNECT xstage6/GCLK xstage7/CLK (0.000000::0.000000))
    (INTERCONNECT xstage7/GCLK xstage8/CLK (0.000000::0.000000))
    (INTERCONNECT xstage8/GCLK xstage9/CLK (0.000000::0.000000))
    (INTERCONNECT xstage9/GCLK xstage10/CLK (0.000000::0.000000))
    (INTERCONNECT xstart/X xstage1/CLK (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE xinv)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.048324::0.048324) (0.028338::0.028338))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE xload)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.029905::0.029905) (0.020180::0.020180))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage1)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.155733::0.155733) (0.155032::0.155032))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.050972::-0.050972))
    (HOLD (negedge GATE) (posedge CLK) (-0.121976::-0.121976))
    (SETUP (posedge GATE) (posedge CLK) (0.137227::0.137227))
    (SETUP (negedge GATE) (posedge CLK) (0.145642::0.145642))
    (WIDTH (negedge CLK) (0.286408::0.286408))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage10)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149197::0.149197) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage11)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.138437::0.138437) (0.143216::0.143216))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage2)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149195::0.149195) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052861::-0.052861))
    (HOLD (negedge GATE) (posedge CLK) (-0.126767::-0.126767))
    (SETUP (posedge GATE) (posedge CLK) (0.140566::0.140566))
    (SETUP (negedge GATE) (posedge CLK) (0.150424::0.150424))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage3)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149197::0.149197) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage4)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149197::0.149197) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage5)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149197::0.149197) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage6)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149197::0.149197) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage7)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149197::0.149197) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage8)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149197::0.149197) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage9)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.149197::0.149197) (0.150888::0.150888))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.052860::-0.052860))
    (HOLD (negedge GATE) (posedge CLK) (-0.126766::-0.126766))
    (SETUP (posedge GATE) (posedge CLK) (0.140565::0.140565))
    (SETUP (negedge GATE) (posedge CLK) (0.150423::0.150423))
    (WIDTH (negedge CLK) (0.282662::0.282662))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and2_1")
  (INSTANCE xstart)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.127142::0.127142) (0.141499::0.141499))
    (IOPATH B X (0.000000::0.000000))
   )
  )
 )
)
