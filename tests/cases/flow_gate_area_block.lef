VERSION 5.8 ;
MACRO lane
  SIZE 10 BY 10 ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
  END clk
  PIN start
    DIRECTION INPUT ;
    USE SIGNAL ;
  END start
  PIN word[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
  END word[0]
  PIN done
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END done
END lane
END LIBRARY
