# ============================================================================
# history_cell.lef    size of the history walk test cell
# ============================================================================
VERSION 5.8 ;
MACRO history_cell
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END history_cell
END LIBRARY
