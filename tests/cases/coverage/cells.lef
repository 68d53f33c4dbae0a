VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# A MACRO word inside the property definitions must not open a macro.
PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      CLASS CORE ;
      LAYER Metal1 ;
        RECT 0.17 1.33 0.51 1.97 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.92 0.43 1.26 3.35 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.00 0.00 1.44 0.30 ;
  END
END sg13g2_inv_1

MACRO sg13g2_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_fill_1

MACRO sg13g2_decap_4
  CLASS CORE SPACER ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_decap_4

MACRO sg13g2_antennanp
  CLASS CORE ANTENNACELL ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_antennanp

MACRO welltap
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END welltap

MACRO memory_block
  CLASS BLOCK ;
  SIZE 20.16 BY 15.12 ;
END memory_block

MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_nand2_1

SITE DoubleSite
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

END LIBRARY
