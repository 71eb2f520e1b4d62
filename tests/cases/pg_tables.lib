/* Two-by-two tables of a made-up two-output cell, for the reader in tests/test_pg_loads.py.
   The B-high PN group has no fall_transition, GN's cell_rise holds a word and its
   rise_transition has three values in a row. */
library (pgcase_tables) {
  time_unit : "1ns";
  cell ("pgcase") {
    pin ("A") {
      direction : input;
    }
    pin ("GN") {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.001, 0.006");
          values ( \
            "0.1, abc", \
            "0.3, 0.4" );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.001, 0.006");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.001, 0.006");
          values ( \
            "0.1, 0.2, 0.25", \
            "0.3, 0.4, 0.45" );
        }
      }
      internal_power () {
        related_pin : "A";
      }
    }
    pin ("PN") {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.001, 0.006");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.001, 0.006");
          values ( \
            "0.2, 0.3", \
            "0.4, 0.5" );
        }
      }
    }
  }
}
