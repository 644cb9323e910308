.ENDS
