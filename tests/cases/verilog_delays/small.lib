/* ----------------------------------------------------------------------
 * small.lib   Two cells for the specify delay tests
 * ----------------------------------------------------------------------
 * The A_L arc of Y_L holds only cell_fall and the A_H, B_H and B_L arcs
 * only cell_rise, so that the missing edge is written as 0.
 */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  cell (INV) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.015325, 0.0230575, 0.03079, 0.0385225, 0.046255", \
            "0.0231175, 0.0346813, 0.046245, 0.0578087, 0.0693725", \
            "0.03091, 0.046305, 0.0613, 0.077095, 0.09249", \
            "0.0387025, 0.0579288, 0.077155, 0.0963813, 0.115608", \
            "0.046495, 0.0695525, 0.09261, 0.115668, 0.138725" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01226, 0.01846, 0.02466, 0.03086, 0.03706", \
            "0.01852, 0.027785, 0.03705, 0.046315, 0.05558", \
            "0.02478, 0.03711, 0.04904, 0.06177, 0.0741", \
            "0.03104, 0.046435, 0.06183, 0.077225, 0.09262", \
            "0.0373, 0.05576, 0.07422, 0.09268, 0.11114" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0181, 0.02722, 0.03634, 0.04546, 0.05458", \
            "0.02728, 0.040925, 0.05457, 0.068215, 0.08186", \
            "0.03646, 0.05463, 0.0724, 0.09097, 0.10914", \
            "0.04564, 0.068335, 0.09103, 0.113725, 0.13642", \
            "0.05482, 0.08204, 0.10926, 0.13648, 0.1637" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01448, 0.02179, 0.0291, 0.03641, 0.04372", \
            "0.02185, 0.03278, 0.04371, 0.05464, 0.06557", \
            "0.02922, 0.04377, 0.05792, 0.07287, 0.08742", \
            "0.03659, 0.05476, 0.07293, 0.0911, 0.10927", \
            "0.04396, 0.06575, 0.08754, 0.10933, 0.13112" \
          );
        }
      }
    }
  }
  cell (DRAND2_CK) {
    area : 33.869;
    pin (CK) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (A_H) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (A_L) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (B_H) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (B_L) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (Y_H) {
      direction : output;
      function : "CK&A_H&B_H";
      timing () {
        related_pin : "CK";
        when : "A_H&B_H";
        sdf_cond : "A_H&B_H";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.03275, 0.049195, 0.06564, 0.082085, 0.09853", \
            "0.049255, 0.0738875, 0.09852, 0.123153, 0.147785", \
            "0.06576, 0.09858, 0.131, 0.16422, 0.19704", \
            "0.082265, 0.123273, 0.16428, 0.205288, 0.246295", \
            "0.09877, 0.147965, 0.19716, 0.246355, 0.29555" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0262, 0.03937, 0.05254, 0.06571, 0.07888", \
            "0.03943, 0.05915, 0.07887, 0.09859, 0.11831", \
            "0.05266, 0.07893, 0.1048, 0.13147, 0.15774", \
            "0.06589, 0.09871, 0.13153, 0.16435, 0.19717", \
            "0.07912, 0.11849, 0.15786, 0.19723, 0.2366" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02175, 0.032695, 0.04364, 0.054585, 0.06553", \
            "0.032755, 0.0491375, 0.06552, 0.0819025, 0.098285", \
            "0.04376, 0.06558, 0.087, 0.10922, 0.13104", \
            "0.054765, 0.0820225, 0.10928, 0.136537, 0.163795", \
            "0.06577, 0.098465, 0.13116, 0.163855, 0.19655" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0174, 0.02617, 0.03494, 0.04371, 0.05248", \
            "0.02623, 0.03935, 0.05247, 0.06559, 0.07871", \
            "0.03506, 0.05253, 0.0696, 0.08747, 0.10494", \
            "0.04389, 0.06571, 0.08753, 0.10935, 0.13117", \
            "0.05272, 0.07889, 0.10506, 0.13123, 0.1574" \
          );
        }
      }
      timing () {
        related_pin : "A_H";
        when : "CK&B_H";
        sdf_cond : "CK&B_H";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0355, 0.05332, 0.07114, 0.08896, 0.10678", \
            "0.05338, 0.080075, 0.10677, 0.133465, 0.16016", \
            "0.07126, 0.10683, 0.142, 0.17797, 0.21354", \
            "0.08914, 0.133585, 0.17803, 0.222475, 0.26692", \
            "0.10702, 0.16034, 0.21366, 0.26698, 0.3203" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0284, 0.04267, 0.05694, 0.07121, 0.08548", \
            "0.04273, 0.0641, 0.08547, 0.10684, 0.12821", \
            "0.05706, 0.08553, 0.1136, 0.14247, 0.17094", \
            "0.07139, 0.10696, 0.14253, 0.1781, 0.21367", \
            "0.08572, 0.12839, 0.17106, 0.21373, 0.2564" \
          );
        }
      }
      timing () {
        related_pin : "B_H";
        when : "CK&A_H";
        sdf_cond : "CK&A_H";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0345, 0.05182, 0.06914, 0.08646, 0.10378", \
            "0.05188, 0.077825, 0.10377, 0.129715, 0.15566", \
            "0.06926, 0.10383, 0.138, 0.17297, 0.20754", \
            "0.08664, 0.129835, 0.17303, 0.216225, 0.25942", \
            "0.10402, 0.15584, 0.20766, 0.25948, 0.3113" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0276, 0.04147, 0.05534, 0.06921, 0.08308", \
            "0.04153, 0.0623, 0.08307, 0.10384, 0.12461", \
            "0.05546, 0.08313, 0.1104, 0.13847, 0.16614", \
            "0.06939, 0.10396, 0.13853, 0.1731, 0.20767", \
            "0.08332, 0.12479, 0.16626, 0.20773, 0.2492" \
          );
        }
      }
    }
    pin (Y_L) {
      direction : output;
      function : "CK&(A_L|B_L)";
      timing () {
        related_pin : "CK";
        when : "A_L|B_L";
        sdf_cond : "A_L|B_L";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.03225, 0.048445, 0.06464, 0.080835, 0.09703", \
            "0.048505, 0.0727625, 0.09702, 0.121278, 0.145535", \
            "0.06476, 0.09708, 0.129, 0.16172, 0.19404", \
            "0.081015, 0.121398, 0.16178, 0.202162, 0.242545", \
            "0.09727, 0.145715, 0.19416, 0.242605, 0.29105" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0258, 0.03877, 0.05174, 0.06471, 0.07768", \
            "0.03883, 0.05825, 0.07767, 0.09709, 0.11651", \
            "0.05186, 0.07773, 0.1032, 0.12947, 0.15534", \
            "0.06489, 0.09721, 0.12953, 0.16185, 0.19417", \
            "0.07792, 0.11669, 0.15546, 0.19423, 0.233" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02125, 0.031945, 0.04264, 0.053335, 0.06403", \
            "0.032005, 0.0480125, 0.06402, 0.0800275, 0.096035", \
            "0.04276, 0.06408, 0.085, 0.10672, 0.12804", \
            "0.053515, 0.0801475, 0.10678, 0.133412, 0.160045", \
            "0.06427, 0.096215, 0.12816, 0.160105, 0.19205" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.017, 0.02557, 0.03414, 0.04271, 0.05128", \
            "0.02563, 0.03845, 0.05127, 0.06409, 0.07691", \
            "0.03426, 0.05133, 0.068, 0.08547, 0.10254", \
            "0.04289, 0.06421, 0.08553, 0.10685, 0.12817", \
            "0.05152, 0.07709, 0.10266, 0.12823, 0.1538" \
          );
        }
      }
      timing () {
        related_pin : "A_L";
        when : "CK&!B_L";
        sdf_cond : "CK&!B_L";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02475, 0.037195, 0.04964, 0.062085, 0.07453", \
            "0.037255, 0.0558875, 0.07452, 0.0931525, 0.111785", \
            "0.04976, 0.07458, 0.099, 0.12422, 0.14904", \
            "0.062265, 0.0932725, 0.12428, 0.155287, 0.186295", \
            "0.07477, 0.111965, 0.14916, 0.186355, 0.22355" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0198, 0.02977, 0.03974, 0.04971, 0.05968", \
            "0.02983, 0.04475, 0.05967, 0.07459, 0.08951", \
            "0.03986, 0.05973, 0.0792, 0.09947, 0.11934", \
            "0.04989, 0.07471, 0.09953, 0.12435, 0.14917", \
            "0.05992, 0.08969, 0.11946, 0.14923, 0.179" \
          );
        }
      }
      timing () {
        related_pin : "B_L";
        when : "CK&!A_L";
        sdf_cond : "CK&!A_L";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.03175, 0.047695, 0.06364, 0.079585, 0.09553", \
            "0.047755, 0.0716375, 0.09552, 0.119403, 0.143285", \
            "0.06376, 0.09558, 0.127, 0.15922, 0.19104", \
            "0.079765, 0.119523, 0.15928, 0.199037, 0.238795", \
            "0.09577, 0.143465, 0.19116, 0.238855, 0.28655" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0254, 0.03817, 0.05094, 0.06371, 0.07648", \
            "0.03823, 0.05735, 0.07647, 0.09559, 0.11471", \
            "0.05106, 0.07653, 0.1016, 0.12747, 0.15294", \
            "0.06389, 0.09571, 0.12753, 0.15935, 0.19117", \
            "0.07672, 0.11489, 0.15306, 0.19123, 0.2294" \
          );
        }
      }
    }
  }
}
