(DELAYFILE
// Written by sta/time_chain.tcl (OpenSTA write_sdf) for clock_gate_chain with kavth_sc_hd__tt_025C_1v80, run by kavth chains; regenerate it that way, never edit.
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
    (IOPATH A Y (0.046722::0.046722) (0.027229::0.027229))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE xload)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.028622::0.028622) (0.018927::0.018927))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage1)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.148388::0.148388) (0.147947::0.147947))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.050405::-0.050405))
    (HOLD (negedge GATE) (posedge CLK) (-0.116231::-0.116231))
    (SETUP (posedge GATE) (posedge CLK) (0.134229::0.134229))
    (SETUP (negedge GATE) (posedge CLK) (0.138229::0.138229))
    (WIDTH (negedge CLK) (0.270543::0.270543))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage10)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage11)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.132097::0.132097) (0.136585::0.136585))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage2)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142239::0.142239))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage3)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage4)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage5)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage6)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage7)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage8)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")
  (INSTANCE xstage9)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.142492::0.142492) (0.144099::0.144099))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge GATE) (posedge CLK) (-0.051783::-0.051783))
    (HOLD (negedge GATE) (posedge CLK) (-0.120271::-0.120271))
    (SETUP (posedge GATE) (posedge CLK) (0.136684::0.136684))
    (SETUP (negedge GATE) (posedge CLK) (0.142238::0.142238))
    (WIDTH (negedge CLK) (0.267086::0.267086))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and2_1")
  (INSTANCE xstart)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.121917::0.121917) (0.135364::0.135364))
    (IOPATH B X (0.000000::0.000000))
   )
  )
 )
)
