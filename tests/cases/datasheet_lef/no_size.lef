MACRO capnull
  PIN vin
    PORT
      LAYER met4 ;
        RECT 10.000 48.000 11.000 50.000 ;
    END
  END vin
END capnull
