VERSION 5.7 ;
MACRO sky130_fd_sc_hd__buf_4
  PIN A
    ANTENNAGATEAREA 0.247500 ;
    DIRECTION INPUT ;
  END A
  PIN X
    ANTENNADIFFAREA 0.891000 ;
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__buf_4
MACRO sky130_fd_sc_hd__diode_2
  PIN DIODE
    ANTENNADIFFAREA 0.434700 ;
    DIRECTION INPUT ;
  END DIODE
END sky130_fd_sc_hd__diode_2
MACRO sky130_fd_sc_hd__clkbuf_16
  PIN A
    ANTENNAGATEAREA 0.639000 ;
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__clkbuf_16
END LIBRARY
