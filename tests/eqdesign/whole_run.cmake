# Short design run on the test channels: four binary netlists and a summary must appear
file(REMOVE_RECURSE ${OUTPUT})
execute_process(COMMAND ${COMMAND} --stage ${CASES}/stage_good.txt
        --channel ${CASES}/line_4db_s21.txt --channel ${CASES}/line_9db_s21.txt
        --channel ${CASES}/line_14db_s21.txt --channel ${CASES}/line_16db_s21.txt
        --iterations 8 --output-dir ${OUTPUT} --summary ${OUTPUT}/design_summary.txt
    RESULT_VARIABLE result OUTPUT_VARIABLE output ERROR_VARIABLE error)
if(NOT result EQUAL 0)
    message(FATAL_ERROR "eqdesign exited ${result}:\n${output}${error}")
endif()
execute_process(COMMAND ${TESTS} written_arrays ${OUTPUT}
    RESULT_VARIABLE result OUTPUT_VARIABLE output ERROR_VARIABLE error)
if(NOT result EQUAL 0)
    message(FATAL_ERROR "the written arrays fail their check:\n${output}${error}")
endif()
file(STRINGS ${OUTPUT}/design_summary.txt summary)
list(LENGTH summary count)
string(FIND "${summary}" "top code boost" found)
if(count LESS 20 OR found EQUAL -1)
    message(FATAL_ERROR "summary is incomplete")
endif()
