library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
