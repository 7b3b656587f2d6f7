MACRO capnull
  SIZE 100.000 BY 50.000 ;
  PIN vin
    PORT
      LAYER met4 ;
        RECT 10.000 48.000 eleven 50.000 ;
    END
  END vin
END capnull
