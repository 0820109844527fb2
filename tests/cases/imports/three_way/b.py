import caseroot.three_way.c
