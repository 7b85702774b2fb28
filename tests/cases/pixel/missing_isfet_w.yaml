field: isfet_w
value: DELETE
why: a size the template needs is missing
