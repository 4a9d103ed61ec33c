# Written for tests/test_datasheet_tile.py: a 10 x 8 um block with a rail, an edge pin and an inner one
VERSION 5.7 ;
MACRO small
  CLASS BLOCK ;
  SIZE 10.000 BY 8.000 ;
  PIN vss
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 10.000 1.000 ;
    END
  END vss
  PIN spike
    PORT
      LAYER met3 ;
        RECT 4.000 6.000 4.500 8.000 ;
    END
  END spike
END small
