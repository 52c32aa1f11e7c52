# the flow would draw its images next, which take longer than the report itself
exit
