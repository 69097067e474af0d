/* D4XOR2 whose B_H to Y_H arc has no fall table */
library (case) {
  cell (D4XOR2) {
    pin (A_H) {
      direction : input;
    }
    pin (A_L) {
      direction : input;
    }
    pin (B_H) {
      direction : input;
    }
    pin (B_L) {
      direction : input;
    }
    pin (Y_H) {
      direction : output;
      function : "(A_H&B_L)|(A_L&B_H)";
      timing () {
        related_pin : "A_H";
        when : "B_L";
        cell_rise (delay_5x5) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A_H";
      }
      timing () {
        related_pin : "A_L";
        when : "B_H";
        cell_rise (delay_5x5) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A_L";
      }
      timing () {
        related_pin : "B_H";
        when : "A_L";
        cell_rise (delay_5x5) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B_H";
      }
      timing () {
        related_pin : "B_L";
        when : "A_H";
        cell_rise (delay_5x5) {
          values ("0.1");
        }
        cell_fall (delay_5x5) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B_L";
      }
    }
    pin (Y_L) {
      direction : output;
      function : "(A_H&B_H)|(A_L&B_L)";
      timing () {
        related_pin : "A_H";
        when : "B_H";
        cell_rise (delay_5x5) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A_H";
      }
      timing () {
        related_pin : "A_L";
        when : "B_L";
        cell_rise (delay_5x5) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A_L";
      }
      timing () {
        related_pin : "B_H";
        when : "A_H";
        cell_rise (delay_5x5) {
          values ("0.1");
        }
        cell_fall (delay_5x5) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B_H";
      }
      timing () {
        related_pin : "B_L";
        when : "A_L";
        cell_rise (delay_5x5) {
          values ("0.1");
        }
        cell_fall (delay_5x5) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B_L";
      }
    }
  }
}
