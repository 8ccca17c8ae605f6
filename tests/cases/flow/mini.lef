VERSION 5.7 ;
SITE PRAWLSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END PRAWLSite
MACRO INV_1
  SIZE 1.920 BY 7.560 ;
END INV_1
MACRO BUF_2
  SIZE 3.840 BY 7.560 ;
END BUF_2
MACRO CLKBUF_4
  SIZE 6.720 BY 7.560 ;
END CLKBUF_4
MACRO BUFX_0
  SIZE 0.960 BY 7.560 ;
END BUFX_0
MACRO TIEHI
  SIZE 2.880 BY 7.560 ;
END TIEHI
MACRO TIELO
  SIZE 2.880 BY 7.560 ;
END TIELO
MACRO TAP
  SIZE 0.480 BY 7.560 ;
END TAP
MACRO FILL_1
  SIZE 0.480 BY 7.560 ;
END FILL_1
MACRO FILL_4
  SIZE 1.920 BY 7.560 ;
END FILL_4
