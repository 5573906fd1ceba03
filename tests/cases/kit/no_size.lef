# Layout case for the kit reader tests: the macro has no SIZE line.
VERSION 5.8 ;
MACRO DFFHQNx1_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
END DFFHQNx1_ASAP7_75t_R
END LIBRARY
