(DELAYFILE
// Written by sta/time_chain.tcl (OpenSTA write_sdf) for latch_chain with kavth_sc_hd__tt_025C_1v80, run by kavth chains; regenerate it that way, never edit.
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
    (IOPATH A Y (0.046722::0.046722) (0.027229::0.027229))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE xload)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.027685::0.027685) (0.020248::0.020248))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage1)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.335636::0.335636) (0.228738::0.228738))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202852::-0.202852))
    (HOLD (negedge D) (negedge GATE) (-0.036401::-0.036401))
    (SETUP (posedge D) (negedge GATE) (0.212482::0.212482))
    (SETUP (negedge D) (negedge GATE) (0.044871::0.044871))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage10)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage11)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.337146::0.337146) (0.227517::0.227517))
    (IOPATH GATE Q (0.296359::0.296359) (0.266796::0.266796))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage2)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage3)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage4)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage5)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage6)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage7)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage8)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dlxtp_1")
  (INSTANCE xstage9)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.334088::0.334088) (0.225567::0.225567))
    (IOPATH GATE Q (0.293292::0.293292) (0.264837::0.264837))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (negedge GATE) (-0.202157::-0.202157))
    (HOLD (negedge D) (negedge GATE) (-0.033770::-0.033770))
    (SETUP (posedge D) (negedge GATE) (0.211797::0.211797))
    (SETUP (negedge D) (negedge GATE) (0.042266::0.042266))
    (WIDTH (posedge GATE) (0.178004::0.178004))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and2_1")
  (INSTANCE xstart)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.103103::0.103103) (0.123169::0.123169))
    (IOPATH B X (0.000000::0.000000))
   )
  )
 )
)
