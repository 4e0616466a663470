# ============================================================================
# switch_cell.lef    size of the switched test cell
# ============================================================================
VERSION 5.8 ;
MACRO switch_cell
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END switch_cell
END LIBRARY
