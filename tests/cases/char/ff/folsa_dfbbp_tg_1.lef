# folsa_dfbbp_tg_1 size, for the refusal cases
VERSION 5.7 ;
MACRO folsa_dfbbp_tg_1
  SIZE 12.420 BY 2.380 ;
END folsa_dfbbp_tg_1
