(DELAYFILE
// Written by sta/time_chain.tcl (OpenSTA write_sdf) for latch_chain with kavth_sc_hd__tt_025C_1v80_dvth_p30, run by kavth chains; regenerate it that way, never edit.
 (SDFVERSION "3.0")
 (DESIGN "latch_chain")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "latch_chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in xinv/A (0.000000::0.000000))
    (INTERCONNECT gate xstage1/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage2/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage3/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage4/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage5/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage6/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage7/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage8/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage9/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage10/GATE (0.000000::0.000000))
    (INTERCONNECT gate xstage11/GATE (0.000000::0.000000))
    (INTERCONNECT xinv/Y xstart/A (0.000000::0.000000))
    (INTERCONNECT xstage1/Q xstage2/D (0.000000::0.000000))
    (INTERCONNECT xstage10/Q xstage11/D (0.000000::0.000000))
    (INTERCONNECT xstage11/Q xload/A (0.000000::0.000000))
    (INTERCONNECT xstage11/Q n11 (0.000000::0.000000))
    (INTERCONNECT xstage2/Q xstage3/D (0.000000::0.000000))
    (INTERCONNECT xstage3/Q xstage4/D (0.000000::0.000000))
    (INTERCONNECT xstage4/Q xstage5/D (0.000000::0.000000))
    (INTERCONNECT xstage5/Q xstage6/D (0.000000::0.000000))
    (INTERCONNECT xstage6/Q xstage7/D (0.000000::0.000000))
    (INTERCONNECT xstage7/Q xstage8/D (0.000000::0.000000))
    (INTERCONNECT xstage8/Q xstage9/D (0.000000::0.000000))
    (INTERCONNECT xstage9/Q xstage10/D (0.000000::0.000000))
    (INTERCONNECT xstart/X xstage1/D (0.000000::0.000000))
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
    (IOPATH A Y (0.028992::0.028992) (0.021758::0.021758))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage1)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.352765::0.352765) (0.239394::0.239394))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.214160::-0.214160))
    (HOLD (negedge D) (negedge GATE) (-0.037734::-0.037734))
    (SETUP (posedge D) (negedge GATE) (0.225298::0.225298))
    (SETUP (negedge D) (negedge GATE) (0.047388::0.047388))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage10)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage11)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.354174::0.354174) (0.238034::0.238034))
    (IOPATH GATE Q (0.311607::0.311607) (0.278976::0.278976))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage2)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage3)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage4)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage5)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage6)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage7)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage8)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage9)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.351053::0.351053) (0.236059::0.236059))
    (IOPATH GATE Q (0.308478::0.308478) (0.276994::0.276994))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.213300::-0.213300))
    (HOLD (negedge D) (negedge GATE) (-0.034860::-0.034860))
    (SETUP (posedge D) (negedge GATE) (0.224454::0.224454))
    (SETUP (negedge D) (negedge GATE) (0.044558::0.044558))
    (WIDTH (posedge GATE) (0.188194::0.188194))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and2_1")
  (INSTANCE xstart)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.107702::0.107702) (0.129014::0.129014))
    (IOPATH B X (0.000000::0.000000))
   )
  )
 )
)
