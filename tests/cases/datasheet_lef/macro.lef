VERSION 5.7 ;
MACRO capnull
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN vin
    DIRECTION INPUT ;
    PORT
      LAYER met4 ;
        RECT 10.000 48.000 11.000 50.000 ;
    END
  END vin
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.000 4.000 22.000 ;
      LAYER met1 ;
        RECT 4.000 2.000 96.000 4.000 ;
    END
  END vss
  OBS
    LAYER met4 ;
      RECT 0.000 0.000 100.000 48.000 ;
  END
END capnull
