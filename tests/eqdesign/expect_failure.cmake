# Runs COMMAND with ARGUMENTS and passes only on a non-zero exit whose output matches PATTERN
string(REPLACE "|" ";" arguments "${ARGUMENTS}")
execute_process(COMMAND ${COMMAND} ${arguments}
    RESULT_VARIABLE result OUTPUT_VARIABLE output ERROR_VARIABLE error)
if(result EQUAL 0)
    message(FATAL_ERROR "expected a failure, got exit 0\n${output}${error}")
endif()
string(FIND "${output}${error}" "${PATTERN}" found)
if(found EQUAL -1)
    message(FATAL_ERROR "exit ${result} without the message '${PATTERN}':\n${output}${error}")
endif()
message(STATUS "failed as expected (exit ${result}): ${error}")
